* ==============================================================================
* bbpd.sp  Arbiter bang-bang phase detector with output latch
* ==============================================================================

.subckt bbpd d clk q vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* Both pins see the same 5 fF. The first stage switches near vdd/2, but the
* decision still moves about 0.7 ps for each picosecond by which the 20-80 %
* edges at d and clk differ, so drive both pins with matched edges.
XMB1   db     d      vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      $ 3:1 puts the threshold at vdd/2
XMB2   db     d      vss    vss  sg13_lv_nmos w=0.65u l=0.13u
XMB3   di     db     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMB4   di     db     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

XMB5   cb     clk    vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
XMB6   cb     clk    vss    vss  sg13_lv_nmos w=0.65u l=0.13u
XMB7   ci     cb     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMB8   ci     cb     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Arbiter
* ------------------------------------------------------------------------------

* The first input to rise pulls its side low and locks the other side out, so
* the decision is the order of the two rising edges. Both halves are identical
* and load each other equally, which leaves no built-in offset.
XMA1   nd     di     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMA2   nd     nc     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMA3   nd     nc     xd     vss  sg13_lv_nmos w=1u    l=0.13u
XMA4   xd     di     vss    vss  sg13_lv_nmos w=1u    l=0.13u      $ input at the bottom for a fast grab

XMA5   nc     ci     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMA6   nc     nd     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMA7   nc     nd     xc     vss  sg13_lv_nmos w=1u    l=0.13u
XMA8   xc     ci     vss    vss  sg13_lv_nmos w=1u    l=0.13u

* metastability filter, each output rises only once its side has clearly won
XMF1   wd     nd     nc     vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMF2   wd     nd     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMF3   wc     nc     nd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMF4   wc     nc     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

XML1   ld     wd     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XML2   ld     lc     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XML3   ld     lc     yd     vdd  sg13_lv_pmos w=1u    l=0.13u
XML4   yd     wd     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

XML5   lc     wc     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XML6   lc     ld     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XML7   lc     ld     yc     vdd  sg13_lv_pmos w=1u    l=0.13u
XML8   yc     wc     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

* output driver and its twin on the other side
XMO1   q      ld     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMO2   q      ld     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMO3   qdum   lc     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMO4   qdum   lc     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

.ends bbpd
