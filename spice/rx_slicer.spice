.subckt rx_slicer inp inn clk d0 d1 d2 d3 d4 d5 d6 d7 ibias q qb vdd vss

* THRESHOLD DAC
xdac d0 d1 d2 d3 d4 d5 d6 d7 ibias refp refn vdd vss thr_dac
cw_refp refp vss 5f    $ 50 um route to the slicer
cw_refn refn vss 5f    $ 50 um route to the slicer

* SLICER
xslicer inp inn refp refn clk q qb vdd vss slicer

.ends
