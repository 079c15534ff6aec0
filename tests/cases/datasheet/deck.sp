* ==============================================================================
* deck.sp  Test case: a deck as written
* ==============================================================================
vsup   vsrc  0  dc {vdd} ac 1
rsup   vsrc  vdd  10
.include ../cells/semper_bias.sp
.control
op
print vref_op_mv
.endc
.end
