* DOUT's time after CLK rising, in ns: the SDC's input delay on d and the
* comparator's row (design review DR20); the one place the number is kept
.param t_dout_ns = 20
