* =============================================================================
* garbled.sp  divider deck that breaks after writing its output
* =============================================================================

V1  top     0       1
R1  top     middle  1k
R2  middle  0       1k

* one node short of a resistor
R3  middle

.control
op
wrdata result.txt v(middle)
let lost = v(nowhere)
.endc

.end
