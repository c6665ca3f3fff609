# paths of a column for the switch tests, in the form of build/column/sizes.toml

[units]
packet     = 2
reference  = 4
bucket     = 414

[m5]
fingers    = 12

[m14]
fingers    = 24

[transfer_switch]
n_w        = 3.0
p_w        = 3.0

[ladder]
current_ua = 3.0

[[ladder.segment]]
name     = "vdd_vref1"
volts    = 0.85
width    = 2.85
length   = 49.41
pieces   = 8
parallel = 1

[[ladder.segment]]
name     = "vref1_vref2"
volts    = 0.4255
width    = 2.85
length   = 49.475
pieces   = 4
parallel = 1

[[ladder.segment]]
name     = "vref2_vcm_high"
volts    = 0.304
width    = 2.85
length   = 47.115
pieces   = 3
parallel = 1

[[ladder.segment]]
name     = "vcm_high_vcm"
volts    = 0.000514
width    = 5.73
length   = 1.85
pieces   = 1
parallel = 4

[[ladder.segment]]
name     = "vcm_vcm_low"
volts    = 0.000514
width    = 5.73
length   = 1.85
pieces   = 1
parallel = 4

[[ladder.segment]]
name     = "vcm_low_vss"
volts    = 0.2195
width    = 2.85
length   = 34.005
pieces   = 3
parallel = 1

[ladder.tap_units]
vref1    = 19
vref2    = 19
vcm_high = 19
vcm      = 19
vcm_low  = 19
