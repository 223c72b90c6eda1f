* clock path and demux4 hand-off, CK250 phase sweep, DCA code @CODE@
.include @HEADER@
.include @NETLIST@
.include @DEMUX4@
.include @CLOCK_PATH@

* SUPPLIES
vdd vdd 0 @VDD@
vss vss 0 0

* CLOCKS
* CK250 runs 50 ps slow of 4 ns, so its phase against CK1G walks through 1 ns in 20 cycles.
vck1g ck1g_source 0 pulse(0 @VDD@ @FIRST_EDGE@ 50p 50p 450p 1n)
rck1g ck1g_source ck1g 50
vck250 ck250_source 0 pulse(0 @VDD@ @FIRST_EDGE@ 50p 50p @CK250_HIGH@ @CK250_PERIOD@)
rck250 ck250_source ck250 50
vckasync ckasync_source 0 pulse(0 @VDD@ 3.3n 50p 50p 5.259017n 10.618034n)
rckasync ckasync_source ckasync 50

* CONTROLS
iref vdd idca 100u
@CTL_SOURCES@

* CLOCK PATH
xclock ck1g ck250 ckasync @CTL_PORTS@ idca ph0 ph180 ld_even ld_odd dcm_q vdd vss clock_path
cw_ph0 ph0 vss 40f $ 200 um tree end to eight loads
cw_ph180 ph180 vss 40f
cw_ld_even ld_even vss 20f $ 100 um to four demux4
cw_ld_odd ld_odd vss 20f
cdcm_q dcm_q vss 5f

* PATTERN GENERATORS
* A PRBS7 register (x^7 + x^6 + 1) on each phase feeds its demux4 through a delay cell, so d changes
* 150 to 400 ps after the clock edge as a slicer latch would.
@GENERATORS@

* The seed pulse fills both registers with ones, so neither starts in the all-zero state.
vseed seed_source 0 pwl(0 @VDD@ 4n @VDD@ 4.05n 0)
rseed seed_source seed 50

* SLICER INPUTS
vinp inp 0 @INP@
vinn inn 0 @INN@
vref ref 0 @CM@

* TREE LOADS
@LOADS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 10p @TSTOP@
wrdata @WAVE@ @VECTORS@
echo run complete
quit
.endc
.end
