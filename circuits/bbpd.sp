* ==============================================================================
* bbpd.sp  Sense-amplifier flop for the bang-bang phase detector
* ==============================================================================

.subckt bbpd d clk q vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

* Both pins drive one copy of the same inverter, so they see the same load,
* and both second stages are equal. di carries a dummy gate load of about
* twice the gates on ci. The later d edge keeps the sense use (clk_q sampled
* on clk_i at 6 GHz) from deciding after the falling edge of clk_q. The
* offset it adds to the phase detector is trimmed with the rest of the skew.
XMB1   db     d      vdd    vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 $ 2:1, a quick db fall keeps di wide at ss
XMB2   db     d      vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=2
XMB3   di     db     vdd    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2 $ as the clock side
XMB4   di     db     vss    vss  sg13_lv_nmos w=4u    l=0.13u ng=2

XMB5   cb     clk    vdd    vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 $ MB1
XMB6   cb     clk    vss    vss  sg13_lv_nmos w=3u    l=0.13u ng=2 $ MB2
XMB7   ci     cb     vdd    vdd  sg13_lv_pmos w=8u    l=0.13u ng=2 $ MB3
XMB8   ci     cb     vss    vss  sg13_lv_nmos w=4u    l=0.13u ng=2 $ MB4

XMD1   vss    di     vss    vss  sg13_lv_nmos w=8u    l=0.13u ng=4 $ dummy gate load
XMD2   vdd    di     vdd    vdd  sg13_lv_pmos w=12u   l=0.13u ng=4 $ rest of the dummy load

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

XRR1   vdd    ref    vss    rhigh  w=0.5u  l=12u                   $ 0.7 vdd, 10 uA
XRR2   ref    vss    vss    rhigh  w=0.5u  l=28u                   $ lower leg, 28 of 40 um
XCR    ref    vss    cap_cmim w=6u l=6u                             $ 55 fF against kickback

* ------------------------------------------------------------------------------
* Sense amplifier, evaluates while ci is high
* ------------------------------------------------------------------------------

* The reference sits at 0.7 vdd, which gives the ref side the overdrive to
* resolve quickly when d is low. A d edge that arrives before it has resolved
* wins, so q = 1 when d came first. di is a full CMOS edge, so the reference
* level moves the decision little.
XMS0   tail   ci     vss    vss  sg13_lv_nmos w=8u    l=0.13u ng=4 $ fast turn-on sets the aperture
XMS1   xa     di     tail   vss  sg13_lv_nmos w=6u    l=0.13u ng=3 $ ref side resolves in time at ss
XMS2   xb     ref    tail   vss  sg13_lv_nmos w=6u    l=0.13u ng=3 $ MS1
XMS3   sa     sb     xa     vss  sg13_lv_nmos w=3u    l=0.13u ng=2 $ wide for regeneration at 6 GHz
XMS4   sb     sa     xb     vss  sg13_lv_nmos w=3u    l=0.13u ng=2 $ MS3
XMS5   sa     sb     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
XMS6   sb     sa     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      $ MS5

* precharge of outputs and inner nodes, sized for the sense use at 6 GHz
XMP1   sa     ci     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      $ output node
XMP2   sb     ci     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      $ MP1
XMP3   xa     ci     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ inner node, light load on xa
XMP4   xb     ci     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ MP3

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* NAND latch, set by sa and reset by sb falling, holds while both are high
XML1   qi     sa     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ light load on sa
XML2   qi     qib    vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ light load on qib
XML3   qi     sa     nl1    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ light load on sa
XML4   nl1    qib    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ light load on qib
XML5   qib    sb     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ ML1
XML6   qib    qi     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ ML2
XML7   qib    sb     nl2    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ ML3
XML8   nl2    qi     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ ML4

* A NAND input loads its line more while the other input is high, so the
* latch alone loads sa and sb by its state and moved the threshold 2 ps with
* the previous decision. Each line also drives a dummy NAND input whose other
* input is the opposite latch node, so both lines always see one of each.
XMN1   na     sa     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ ML1
XMN2   na     qi     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ ML2
XMN3   na     sa     nd1    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ ML3
XMN4   nd1    qi     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ ML4
XMN5   nb     sb     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ ML1
XMN6   nb     qib    vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      $ ML2
XMN7   nb     sb     nd2    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ ML3
XMN8   nd2    qib    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ ML4

* output driver and its twin, so that both latch sides carry the same load
XMO1   q      qib    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u      $ q only drives the logic
XMO2   q      qib    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMO3   qdum   qi     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u      $ MO1
XMO4   qdum   qi     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u      $ MO2

.ends bbpd
