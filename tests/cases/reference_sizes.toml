# sizes of the column for the reference cell's tests, written by kakapo-sizer column
# (src/kakapo_sizer/column/report.py) at the commit that brought the reference cell

[units]
packet     = 2
reference  = 4
bucket     = 345

[m5]
device     = "pfet_01v8_lvt"
w          = 1.0
l          = 1.0
fingers    = 12

[m14]
device     = "pfet_01v8_lvt"
w          = 1.0
l          = 1.0
fingers    = 24

[transfer_switch]
n_device   = "nfet_01v8_lvt"
p_device   = "pfet_01v8"
n_w        = 3.0
p_w        = 3.0
l          = 0.15

[switches]
precharge                  = { kind = "pfet_01v8", w = 2.0, l = 0.15, fingers = 1 }
source_reset               = { kind = "nfet_01v8", w = 4.0, l = 0.15, fingers = 2 }
gate_n                     = { kind = "nfet_01v8", w = 1.0, l = 0.15, fingers = 1 }
gate_p                     = { kind = "pfet_01v8", w = 1.0, l = 0.15, fingers = 1 }
steer_n                    = { kind = "nfet_01v8", w = 0.5, l = 0.15, fingers = 1 }
transfer_n                 = { kind = "nfet_01v8_lvt", w = 3.0, l = 0.15, fingers = 1 }
transfer_p                 = { kind = "pfet_01v8", w = 3.0, l = 0.15, fingers = 1 }
reference_transfer_n       = { kind = "nfet_01v8_lvt", w = 3.0, l = 0.15, fingers = 2 }
reference_transfer_p       = { kind = "pfet_01v8", w = 3.0, l = 0.15, fingers = 2 }
exchange                   = { kind = "nfet_01v8", w = 2.0, l = 0.15, fingers = 1 }
reset                      = { kind = "nfet_01v8", w = 0.5, l = 0.15, fingers = 1 }

[reference]
step_voltage_mv = 445.593
preload_mv      = 0.6167
unit_ff         = 53.045

[ladder]
current_ua = 4.0

[[ladder.segment]]
name     = "vdd_vref1"
volts    = 0.847544
width    = 2.85
length   = 49.41
pieces   = 6
parallel = 1

[[ladder.segment]]
name     = "vref1_vref2"
volts    = 0.449236
width    = 2.85
length   = 39.27
pieces   = 4
parallel = 1

[[ladder.segment]]
name     = "vref2_vcm_high"
volts    = 0.283228
width    = 2.85
length   = 49.535
pieces   = 2
parallel = 1

[[ladder.segment]]
name     = "vcm_high_vcm"
volts    = 0.000616
width    = 5.73
length   = 1.66
pieces   = 1
parallel = 4

[[ladder.segment]]
name     = "vcm_vcm_low"
volts    = 0.000616
width    = 5.73
length   = 1.66
pieces   = 1
parallel = 4

[[ladder.segment]]
name     = "vcm_low_vss"
volts    = 0.218761
width    = 2.85
length   = 38.245
pieces   = 2
parallel = 1

[ladder.tap_units]
vref1    = 19
vref2    = 19
vcm_high = 19
vcm      = 19
vcm_low  = 19
