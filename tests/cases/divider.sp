* =============================================================================
* divider.sp  two resistors that halve a volt
* =============================================================================

V1  top     0       1
R1  top     middle  1k
R2  middle  0       1k

.control
op
let middle_v = v(middle)
print middle_v
wrdata result.txt v(middle)
.endc

.end
