magic
tech sky130A
magscale 1 2
timestamp 0
use xor_case xor_case_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 220
use xor_case xor_case_1
timestamp 0
transform -1 0 400 0 1 0
box 308 0 400 220
<< end >>
