.subckt demux4 d clk ld q0 q1 q2 q3 vdd vss

* SHIFT REGISTER
* The first stage samples the slicer latch on the same edge that makes the next decision,
* so it always takes the previous symbol.
xshift0 d clk s0 vdd vss tspc_dff
xshift1 s0 clk s1 vdd vss tspc_dff
xshift2 s1 clk s2 vdd vss tspc_dff
xshift3 s2 clk s3 vdd vss tspc_dff

* LOAD REGISTER
xload0 s0 ld q0 vdd vss tspc_dff
xload1 s1 ld q1 vdd vss tspc_dff
xload2 s2 ld q2 vdd vss tspc_dff
xload3 s3 ld q3 vdd vss tspc_dff

* WIRE LOADS
cw_s0 s0 vss 2f $ 10 um to the next shift and load flops
cw_s1 s1 vss 2f $ 10 um
cw_s2 s2 vss 2f $ 10 um
cw_s3 s3 vss 2f $ 10 um
cw_clk clk vss 6f $ 30 um spine along the shift flops
cw_ld ld vss 6f $ 30 um spine along the load flops
.ends demux4
