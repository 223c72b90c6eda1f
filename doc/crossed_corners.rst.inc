Crossed corners
  ``make review-crossed``, schematic. Each block's shortest bench runs once at six crossings that
  the supply (1.8 V +-5 %) and temperature (-40 to 125 C) ranges and the kit's process and R/C
  corners allow, beyond the five locked corners. A power budget stated at tt is judged at the tt
  crossings only. The CTLE's outer level comes from the DC sweep with +-270 mV at its input. A bias
  output counts as started when it carries at least half its nominal current. tspc_dff has no bench
  of its own and is judged on the R1 deck at DCA code 32 (demux4 shift and load flops and the load
  retimers at 1 GHz, outputs held 4 ns).

  .. list-table::
     :header-rows: 1
     :widths: 8 40

     * - Crossing
       - Process, supply, temperature, R and C
     * - x1
       - ss, 1.71 V, -40 C, typical R and C
     * - x2
       - ff, 1.71 V, 125 C, low R and C
     * - x3
       - ss, 1.71 V, 125 C, low R and C
     * - x4
       - ff, 1.89 V, -40 C, high R and C
     * - x5
       - tt, 1.80 V, -40 C, typical R and C
     * - x6
       - tt, 1.80 V, 125 C, typical R and C

  .. list-table::
     :header-rows: 1
     :widths: 8 10 70 8

     * - Crossing
       - Block
       - Figures (budget)
       - Result
     * - x1
       - rx_term
       - * R leg 49.15 ohm (45 to 55)
         * switch Ron 47.7 ohm (at most 50)
       - pass
     * - x1
       - rx_pad
       - * C leg with switch **208.2** fF (at most 200)
       - miss
     * - x1
       - ctle
       - * DC gain -0.91 dB (-2 to 0.5)
         * peaking at 1 GHz 7.64 dB (6 to 9)
         * outer level 241.4 mV (at most 280)
         * compression 0.6 % (at most 10)
         * power 3.30 mW (at most 4.5 at tt)
       - pass
     * - x1
       - bias
       - * CTLE tail 94.9 uA (at least 50)
         * smallest DAC leg 47.4 uA (at least 25)
         * power 0.163 mW (at most 0.3 at tt)
       - pass
     * - x1
       - slicer
       - * decision, 2 mV 261 ps (at most 350)
         * q settled, 2 mV **518** ps (at most 400)
         * input C 5.18 fF (at most 10)
         * kickback, differential 4.9 mV (at most 5)
         * kickback, common mode **13.4** mV (at most 5)
         * power 0.219 mW (at most 0.3)
         * toggles at 1 GHz 2 of 2 (at least 2)
       - miss
     * - x1
       - thr_dac
       - * LSB 3.028 mV (2.5 to 3.5)
         * lowest threshold -388 mV (at most -320)
         * highest threshold 384 mV (at least 320)
         * DNL, codes 120 to 136 0.09 LSB (at most 0.5)
         * reversals 0 (at most 0)
         * reference CM error 24.4 mV (at most 50)
         * power 0.079 mW (at most 0.15)
       - pass
     * - x1
       - clk_buf
       - * slowest edge 53.0 ps (at most 60)
         * ph180 rise after ph0 fall **50.0** ps (-10 to 10)
         * x unwrapped 0.724 ns (0.15 to 0.85)
         * power 3.19 mW (at most 2.3 at tt)
       - miss
     * - x1
       - dca
       - * largest step **0.796** % (at most 0.5)
         * smallest step 0.063 % (above 0)
         * range up 15.44 % (at least 6)
         * range down 15.35 % (at least 6)
       - miss
     * - x1
       - tspc_dff
       - * bit errors 0 (at most 0)
         * order errors 0 (at most 0)
         * loads seen a side 20 of 20 (at least 20)
         * load setup 0.347 ns (at least 0.3)
         * load hold 0.457 ns (at least 0.3)
       - pass
     * - x2
       - rx_term
       - * R leg 45.21 ohm (45 to 55)
         * switch Ron 32.5 ohm (at most 50)
       - pass
     * - x2
       - rx_pad
       - * C leg with switch 183.7 fF (at most 200)
       - pass
     * - x2
       - ctle
       - * DC gain -1.93 dB (-2 to 0.5)
         * peaking at 1 GHz 6.01 dB (6 to 9)
         * outer level 214.6 mV (at most 280)
         * compression 0.7 % (at most 10)
         * power 3.54 mW (at most 4.5 at tt)
       - pass
     * - x2
       - bias
       - * CTLE tail 97.8 uA (at least 50)
         * smallest DAC leg 48.8 uA (at least 25)
         * power 0.167 mW (at most 0.3 at tt)
       - pass
     * - x2
       - slicer
       - * decision, 2 mV 172 ps (at most 350)
         * q settled, 2 mV 357 ps (at most 400)
         * input C 4.91 fF (at most 10)
         * kickback, differential 4.8 mV (at most 5)
         * kickback, common mode **15.2** mV (at most 5)
         * power 0.239 mW (at most 0.3)
         * toggles at 1 GHz 2 of 2 (at least 2)
       - miss
     * - x2
       - thr_dac
       - * LSB 2.921 mV (2.5 to 3.5)
         * lowest threshold -374 mV (at most -320)
         * highest threshold 371 mV (at least 320)
         * DNL, codes 120 to 136 0.04 LSB (at most 0.5)
         * reversals 0 (at most 0)
         * reference CM error 42.4 mV (at most 50)
         * power 0.079 mW (at most 0.15)
       - pass
     * - x2
       - clk_buf
       - * slowest edge 54.2 ps (at most 60)
         * ph180 rise after ph0 fall **23.8** ps (-10 to 10)
         * x unwrapped 0.532 ns (0.15 to 0.85)
         * power 3.65 mW (at most 2.3 at tt)
       - miss
     * - x2
       - dca
       - * largest step **0.552** % (at most 0.5)
         * smallest step 0.125 % (above 0)
         * range up 6.88 % (at least 6)
         * range down 12.07 % (at least 6)
       - miss
     * - x2
       - tspc_dff
       - * bit errors 0 (at most 0)
         * order errors 0 (at most 0)
         * loads seen a side 20 of 20 (at least 20)
         * load setup 0.370 ns (at least 0.3)
         * load hold 0.519 ns (at least 0.3)
       - pass
     * - x3
       - rx_term
       - * R leg 45.04 ohm (45 to 55)
         * switch Ron 45.1 ohm (at most 50)
       - pass
     * - x3
       - rx_pad
       - * C leg with switch **209.0** fF (at most 200)
       - miss
     * - x3
       - ctle
       - * DC gain -1.69 dB (-2 to 0.5)
         * peaking at 1 GHz 6.30 dB (6 to 9)
         * outer level 220.3 mV (at most 280)
         * compression 0.8 % (at most 10)
         * power 3.46 mW (at most 4.5 at tt)
       - pass
     * - x3
       - bias
       - * CTLE tail 97.4 uA (at least 50)
         * smallest DAC leg 48.6 uA (at least 25)
         * power 0.167 mW (at most 0.3 at tt)
       - pass
     * - x3
       - slicer
       - * decision, 2 mV 229 ps (at most 350)
         * q settled, 2 mV **488** ps (at most 400)
         * input C 4.93 fF (at most 10)
         * kickback, differential 4.8 mV (at most 5)
         * kickback, common mode **12.0** mV (at most 5)
         * power 0.244 mW (at most 0.3)
         * toggles at 1 GHz 2 of 2 (at least 2)
       - miss
     * - x3
       - thr_dac
       - * LSB 2.915 mV (2.5 to 3.5)
         * lowest threshold -373 mV (at most -320)
         * highest threshold 370 mV (at least 320)
         * DNL, codes 120 to 136 0.04 LSB (at most 0.5)
         * reversals 0 (at most 0)
         * reference CM error 47.1 mV (at most 50)
         * power 0.079 mW (at most 0.15)
       - pass
     * - x3
       - clk_buf
       - * slowest edge 58.7 ps (at most 60)
         * ph180 rise after ph0 fall **33.2** ps (-10 to 10)
         * x unwrapped 0.616 ns (0.15 to 0.85)
         * power 3.44 mW (at most 2.3 at tt)
       - miss
     * - x3
       - dca
       - * largest step 0.322 % (at most 0.5)
         * smallest step 0.056 % (above 0)
         * range up 7.55 % (at least 6)
         * range down 6.15 % (at least 6)
       - pass
     * - x3
       - tspc_dff
       - * bit errors 0 (at most 0)
         * order errors 0 (at most 0)
         * loads seen a side 20 of 20 (at least 20)
         * load setup 0.324 ns (at least 0.3)
         * load hold 0.467 ns (at least 0.3)
       - pass
     * - x4
       - rx_term
       - * R leg **55.97** ohm (45 to 55)
         * switch Ron 22.5 ohm (at most 50)
       - miss
     * - x4
       - rx_pad
       - * C leg with switch 186.3 fF (at most 200)
       - pass
     * - x4
       - ctle
       - * DC gain 0.04 dB (-2 to 0.5)
         * peaking at 1 GHz **9.19** dB (6 to 9)
         * outer level 269.3 mV (at most 280)
         * compression 0.6 % (at most 10)
         * power 3.84 mW (at most 4.5 at tt)
       - miss
     * - x4
       - bias
       - * CTLE tail 97.7 uA (at least 50)
         * smallest DAC leg 48.8 uA (at least 25)
         * power 0.185 mW (at most 0.3 at tt)
       - pass
     * - x4
       - slicer
       - * decision, 2 mV 134 ps (at most 350)
         * q settled, 2 mV 285 ps (at most 400)
         * input C 4.68 fF (at most 10)
         * kickback, differential 4.8 mV (at most 5)
         * kickback, common mode **21.4** mV (at most 5)
         * power 0.266 mW (at most 0.3)
         * toggles at 1 GHz 2 of 2 (at least 2)
       - miss
     * - x4
       - thr_dac
       - * LSB 3.075 mV (2.5 to 3.5)
         * lowest threshold -394 mV (at most -320)
         * highest threshold 391 mV (at least 320)
         * DNL, codes 120 to 136 0.01 LSB (at most 0.5)
         * reversals 0 (at most 0)
         * reference CM error 28.2 mV (at most 50)
         * power 0.088 mW (at most 0.15)
       - pass
     * - x4
       - clk_buf
       - * slowest edge 40.4 ps (at most 60)
         * ph180 rise after ph0 fall **29.7** ps (-10 to 10)
         * x unwrapped 0.602 ns (0.15 to 0.85)
         * power 4.07 mW (at most 2.3 at tt)
       - miss
     * - x4
       - dca
       - * largest step **2.225** % (at most 0.5)
         * smallest step 0.176 % (above 0)
         * range up 17.20 % (at least 6)
         * range down 25.95 % (at least 6)
       - miss
     * - x4
       - tspc_dff
       - * bit errors 0 (at most 0)
         * order errors 0 (at most 0)
         * loads seen a side 20 of 20 (at least 20)
         * load setup 0.401 ns (at least 0.3)
         * load hold 0.510 ns (at least 0.3)
       - pass
     * - x5
       - rx_term
       - * R leg 49.24 ohm (45 to 55)
         * switch Ron 34.7 ohm (at most 50)
       - pass
     * - x5
       - rx_pad
       - * C leg with switch 193.8 fF (at most 200)
       - pass
     * - x5
       - ctle
       - * DC gain -0.72 dB (-2 to 0.5)
         * peaking at 1 GHz 7.75 dB (6 to 9)
         * outer level 246.8 mV (at most 280)
         * compression 0.7 % (at most 10)
         * power 3.58 mW (at most 4.5 at tt)
       - pass
     * - x5
       - bias
       - * CTLE tail 96.6 uA (at least 50)
         * smallest DAC leg 48.2 uA (at least 25)
         * power 0.174 mW (at most 0.3 at tt)
       - pass
     * - x5
       - slicer
       - * decision, 2 mV 181 ps (at most 350)
         * q settled, 2 mV 373 ps (at most 400)
         * input C 5.06 fF (at most 10)
         * kickback, differential 4.8 mV (at most 5)
         * kickback, common mode **17.2** mV (at most 5)
         * power 0.243 mW (at most 0.3)
         * toggles at 1 GHz 2 of 2 (at least 2)
       - miss
     * - x5
       - thr_dac
       - * LSB 2.988 mV (2.5 to 3.5)
         * lowest threshold -383 mV (at most -320)
         * highest threshold 379 mV (at least 320)
         * DNL, codes 120 to 136 0.03 LSB (at most 0.5)
         * reversals 0 (at most 0)
         * reference CM error 20.8 mV (at most 50)
         * power 0.084 mW (at most 0.15)
       - pass
     * - x5
       - clk_buf
       - * slowest edge 45.4 ps (at most 60)
         * ph180 rise after ph0 fall **37.3** ps (-10 to 10)
         * x unwrapped 0.629 ns (0.15 to 0.85)
         * power **3.60** mW (at most 2.3 at tt)
       - miss
     * - x5
       - dca
       - * largest step **1.149** % (at most 0.5)
         * smallest step 0.124 % (above 0)
         * range up 16.36 % (at least 6)
         * range down 16.59 % (at least 6)
       - miss
     * - x5
       - tspc_dff
       - * bit errors 0 (at most 0)
         * order errors 0 (at most 0)
         * loads seen a side 20 of 20 (at least 20)
         * load setup 0.357 ns (at least 0.3)
         * load hold 0.480 ns (at least 0.3)
       - pass
     * - x6
       - rx_term
       - * R leg 52.55 ohm (45 to 55)
         * switch Ron 35.3 ohm (at most 50)
       - pass
     * - x6
       - rx_pad
       - * C leg with switch **200.5** fF (at most 200)
       - miss
     * - x6
       - ctle
       - * DC gain -1.41 dB (-2 to 0.5)
         * peaking at 1 GHz 7.31 dB (6 to 9)
         * outer level 228.3 mV (at most 280)
         * compression 0.5 % (at most 10)
         * power 3.72 mW (at most 4.5 at tt)
       - pass
     * - x6
       - bias
       - * CTLE tail 98.5 uA (at least 50)
         * smallest DAC leg 49.2 uA (at least 25)
         * power 0.177 mW (at most 0.3 at tt)
       - pass
     * - x6
       - slicer
       - * decision, 2 mV 180 ps (at most 350)
         * q settled, 2 mV 383 ps (at most 400)
         * input C 3.89 fF (at most 10)
         * kickback, differential 4.8 mV (at most 5)
         * kickback, common mode **15.4** mV (at most 5)
         * power 0.270 mW (at most 0.3)
         * toggles at 1 GHz 2 of 2 (at least 2)
       - miss
     * - x6
       - thr_dac
       - * LSB 3.046 mV (2.5 to 3.5)
         * lowest threshold -390 mV (at most -320)
         * highest threshold 387 mV (at least 320)
         * DNL, codes 120 to 136 0.01 LSB (at most 0.5)
         * reversals 0 (at most 0)
         * reference CM error 8.5 mV (at most 50)
         * power 0.084 mW (at most 0.15)
       - pass
     * - x6
       - clk_buf
       - * slowest edge 52.9 ps (at most 60)
         * ph180 rise after ph0 fall **26.0** ps (-10 to 10)
         * x unwrapped 0.532 ns (0.15 to 0.85)
         * power **3.95** mW (at most 2.3 at tt)
       - miss
     * - x6
       - dca
       - * largest step 0.330 % (at most 0.5)
         * smallest step 0.092 % (above 0)
         * range up 7.58 % (at least 6)
         * range down 6.87 % (at least 6)
       - pass
     * - x6
       - tspc_dff
       - * bit errors 0 (at most 0)
         * order errors 0 (at most 0)
         * loads seen a side 20 of 20 (at least 20)
         * load setup 0.338 ns (at least 0.3)
         * load hold 0.496 ns (at least 0.3)
       - pass

  .. list-table::
     :header-rows: 1

     * - CPU s
       - rx_term
       - ctle_ac
       - clock_delay
       - review_r1
       - dca
       - slicer_char
     * - x1
       - 0.5
       - 0.7
       - 86
       - 497
       - 92
       - 199
     * - x2
       - 0.5
       - 0.7
       - 89
       - 502
       - 100
       - 171
     * - x3
       - 0.5
       - 0.7
       - 93
       - 444
       - 100
       - 186
     * - x4
       - 0.5
       - 0.7
       - 112
       - 462
       - 111
       - 183
     * - x5
       - 0.5
       - 0.6
       - 88
       - 503
       - 109
       - 162
     * - x6
       - 0.5
       - 0.5
       - 82
       - 513
       - 92
       - 167
