* ==============================================================================
* qclk.sp  Analog top of the clock multiplier
* ==============================================================================

.subckt qclk ref_in clk_i clk_q clk_ib clk_qb
+ clk_ctl por_n bbpd_q sense_q div_clk cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 mode_high osc_en bias_en inj_en1 inj_en2
+ w0 w1 s0 s1 s2 s3 s4 t0 t1 t2 t3 iq_swap div_flip cnt_gate cnt_clr vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ib0 qvco, ib1 to ib4 the tank buffers of ports 1 to 4, ib5 cml_div2, ib6 the
* port 3 cml_div2_load. ib7 to ib11 are spare and left open, so their drain
* switches carry no current.
XBIAS   bias_en por_n ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vdd vss  bias

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------

XREF    ref_in ref_clk clk_ctl vdd vss                          ref_buffer
XPULSE  ref_clk inj_en1 inj_en2 w0 w1 s0 s1 s2 s3 s4 g1 g2 vdd vss  pulse_gen
XLATE   ref_clk w0 w1 t0 t1 t2 t3 mode_high ref_late vdd vss    ref_delay

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

XQVCO   p1p p1n p2p p2n p3p p3n p4p p4n g1 g2
+       c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 mode_high osc_en ib0 vdd vss  qvco

* ------------------------------------------------------------------------------
* Tank buffers
* ------------------------------------------------------------------------------

XTB1    p1p p1n b1p b1n ib1 vdd vss                             tank_buffer
XTB2    p2p p2n b2p b2n ib2 vdd vss                             tank_buffer
XTB3    p3p p3n b3p b3n ib3 vdd vss                             tank_buffer
XTB4    p4p p4n b4p b4n ib4 vdd vss                             tank_buffer

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

XOUTI   b1p b1n vss clk_i vdd vss                               cml2cmos
XOUTIB  b1n b1p vss clk_ib vdd vss                              cml2cmos
XOUTQ   b3p b3n iq_swap clk_q vdd vss                           cml2cmos
XOUTQB  b3n b3p iq_swap clk_qb vdd vss                          cml2cmos

* ------------------------------------------------------------------------------
* Divider path
* ------------------------------------------------------------------------------

XDIV2   b1p b1n div_flip h1p h1n ib5 vdd vss                    cml_div2
XDIVL3  b3p b3n ib6 vdd vss                                     cml_div2_load
XHALF   h1p h1n vss half vdd vss                                cml2cmos
XTSPC   half mode_high div_clk vdd vss                          tspc_div
XCOUNT  half cnt_gate cnt_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 vdd vss  freq_counter

* ------------------------------------------------------------------------------
* Detectors
* ------------------------------------------------------------------------------

XPD     div_clk ref_late bbpd_q vdd vss                         bbpd
XSENSE  clk_q clk_i sense_q vdd vss                             bbpd
XSENSED clk_qb clk_ib sense_dummy vdd vss                       bbpd

* ------------------------------------------------------------------------------
* Dummy loads of ports 2 and 4
* ------------------------------------------------------------------------------

* Each buffer output of ports 1 and 3 drives one cml_div2 input (11.1 fF at
* 6 GHz) and the live and idle inputs of two cml2cmos (10.1 and 7.6 fF).
* Ports 2 and 4 get the same 29 fF as passive loads, because four more
* converters would cost about 8 mW of the budget.
XD2P    b2p vss  cparasitic  c=29f
XD2N    b2n vss  cparasitic  c=29f
XD4P    b4p vss  cparasitic  c=29f
XD4N    b4n vss  cparasitic  c=29f

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Lengths assume 0.15 fF/um. The ring ports carry their wiring in qvco, where
* the QVCO bench sees it as well. The tank buffers sit at the ports, so no
* load is added there, because 1 fF more on each port node moves the ring
* down by 3 MHz, half the lock range, away from the preset codes.
XWREF   ref_clk  vss  cparasitic  c=15f                         ; 100 um to pulse_gen and ref_delay
XWLATE  ref_late vss  cparasitic  c=8f                          ; 50 um to bbpd
XWDIV   div_clk  vss  cparasitic  c=23f                         ; 150 um to bbpd and the logic
XWB1P   b1p      vss  cparasitic  c=8f                          ; 50 um to the converters
XWB1N   b1n      vss  cparasitic  c=8f                          ; 50 um to the converters
XWB2P   b2p      vss  cparasitic  c=8f                          ; 50 um to the converters
XWB2N   b2n      vss  cparasitic  c=8f                          ; 50 um to the converters
XWB3P   b3p      vss  cparasitic  c=8f                          ; 50 um to the converters
XWB3N   b3n      vss  cparasitic  c=8f                          ; 50 um to the converters
XWB4P   b4p      vss  cparasitic  c=8f                          ; 50 um to the converters
XWB4N   b4n      vss  cparasitic  c=8f                          ; 50 um to the converters

.ends qclk
