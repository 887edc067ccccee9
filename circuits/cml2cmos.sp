* ==============================================================================
* cml2cmos.sp  CML to CMOS converter with polarity select
* ==============================================================================

.subckt cml2cmos inp inn swap out vdd vss

* ------------------------------------------------------------------------------
* Polarity select
* ------------------------------------------------------------------------------

XNS    swapb  swap   vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u      ; static
XPS    swapb  swap   vdd    vdd    sg13_lv_pmos  w=1u    l=0.13u      ; static

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* Both inputs are AC coupled into a pair of tristate inverters that share one
* output. The output biases both input nodes through the feedback resistors, so
* the live inverter sits at its own threshold and its offset drops out. The
* idle side keeps the same gate load on the buffer output in either setting.
XCP    inp    xp     cap_cmim  w=6.5u  l=6.5u                         ; 63 fF, 0.85 of the swing
XCN    inn    xn     cap_cmim  w=6.5u  l=6.5u                         ; copy of XCP
XRFP   xp     y      vss    rhigh  w=0.5u  l=1.7u                     ; 4.7 k, as the gain stages
XRFN   xn     y      vss    rhigh  w=0.5u  l=1.7u                     ; copy of XRFP

* The path from an input to out inverts six times, so the inp side is live
* for swap = 0 and out follows inp.
XMNP   y      xp     np     vss    sg13_lv_nmos  w=3u   l=0.13u       ; swap = 0 side
XENP   np     swapb  vss    vss    sg13_lv_nmos  w=6u   l=0.13u       ; enable, twice the width
XMPP   y      xp     pp     vdd    sg13_lv_pmos  w=6u   l=0.13u       ; twice XMNP, threshold near vdd/2
XEPP   pp     swap   vdd    vdd    sg13_lv_pmos  w=12u  l=0.13u       ; enable, twice XMPP
XMNN   y      xn     nn     vss    sg13_lv_nmos  w=3u   l=0.13u       ; swap = 1 side, copy of XMNP
XENN   nn     swap   vss    vss    sg13_lv_nmos  w=6u   l=0.13u       ; copy of XENP
XMPN   y      xn     pn     vdd    sg13_lv_pmos  w=6u   l=0.13u       ; copy of XMPP
XEPN   pn     swapb  vdd    vdd    sg13_lv_pmos  w=12u  l=0.13u       ; copy of XEPP

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------

* An inverter here has a gain near 1 at 6 GHz and far more at low frequency.
* Every stage is therefore AC coupled with a 4.7 k feedback resistor, which
* cuts its low-frequency gain and lets its bias settle within a few cycles.
* With 22 k and a DC coupled stage the chain amplified the slow step that each
* injection pulse leaves on the port far more than the clock, and the output
* stuck for up to 1 ns.
XC0    y      a0     cap_cmim  w=7u  l=7u                             ; 74 fF
XRF0   a0     b0     vss    rhigh  w=0.5u  l=1.7u                     ; 4.7 k
XN0    b0     a0     vss    vss    sg13_lv_nmos  w=3u   l=0.13u       ; fanout 1 from the input stage
XP0    b0     a0     vdd    vdd    sg13_lv_pmos  w=6u   l=0.13u       ; twice XN0, threshold near vdd/2

XC1    b0     a1     cap_cmim  w=8u  l=8u                             ; 96 fF, larger next gate
XRF1   a1     b1     vss    rhigh  w=0.5u  l=1.7u                     ; copy of XRF0
XN1    b1     a1     vss    vss    sg13_lv_nmos  w=4u   l=0.13u       ; tapers 1.5 toward XN2
XP1    b1     a1     vdd    vdd    sg13_lv_pmos  w=8u   l=0.13u       ; twice XN1

XC2    b1     a2     cap_cmim  w=8u  l=8u                             ; 96 fF, copy of XC1
XRF2   a2     c      vss    rhigh  w=0.5u  l=1.7u                     ; copy of XRF0
XN2    c      a2     vss    vss    sg13_lv_nmos  w=6u   l=0.13u  ng=2 ; drives the 380 fF coupling
XP2    c      a2     vdd    vdd    sg13_lv_pmos  w=12u  l=0.13u  ng=2 ; twice XN2

XC3    c      a3     cap_cmim  w=16u  l=16u                           ; 380 fF
XRF3   a3     d      vss    rhigh  w=0.5u  l=1.7u                     ; copy of XRF0
XN3    d      a3     vss    vss    sg13_lv_nmos  w=5u   l=0.13u  ng=2 ; drives the output gates
XP3    d      a3     vdd    vdd    sg13_lv_pmos  w=10u  l=0.13u  ng=2 ; twice XN3

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* DC coupled, because d already swings about 0.6 V around the threshold and
* this stage only squares it up for the 50 fF load.
XN4    out    d      vss    vss    sg13_lv_nmos  w=10u  l=0.13u  ng=4 ; 50 fF at 6 GHz
XP4    out    d      vdd    vdd    sg13_lv_pmos  w=20u  l=0.13u  ng=4 ; twice XN4

.ends cml2cmos
