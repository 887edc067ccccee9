* ==============================================================================
* cml2cmos.sp  CML to CMOS converter with polarity select
* ==============================================================================

.subckt cml2cmos inp inn swap out vdd vss

* ------------------------------------------------------------------------------
* Polarity select
* ------------------------------------------------------------------------------

XNS    swapb  swap   vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u      ; static
XPS    swapb  swap   vdd    vdd    sg13_lv_pmos  w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* Both inputs are AC coupled into a pair of tristate inverters that share one
* output. The output biases both input nodes through the feedback resistors, so
* the live inverter sits at its own threshold and its offset drops out. The
* idle side keeps the same gate load on the buffer output in either setting.
XCP    inp    xp     cap_cmim  w=6.5u  l=6.5u                         ; 63 fF, 0.85 of the swing
XCN    inn    xn     cap_cmim  w=6.5u  l=6.5u
XRFP   xp     y      vss    rhigh  w=0.5u  l=8u                       ; 22 k self bias
XRFN   xn     y      vss    rhigh  w=0.5u  l=8u

* The path from an input to out inverts five times, so the inn side is live
* for swap = 0 and out follows inp.
XMNN   y      xn     nn     vss    sg13_lv_nmos  w=3u   l=0.13u       ; swap = 0 side
XENN   nn     swapb  vss    vss    sg13_lv_nmos  w=6u   l=0.13u       ; enable, twice the width
XMPN   y      xn     pn     vdd    sg13_lv_pmos  w=6u   l=0.13u
XEPN   pn     swap   vdd    vdd    sg13_lv_pmos  w=12u  l=0.13u
XMNP   y      xp     np     vss    sg13_lv_nmos  w=3u   l=0.13u       ; swap = 1 side
XENP   np     swap   vss    vss    sg13_lv_nmos  w=6u   l=0.13u
XMPP   y      xp     pp     vdd    sg13_lv_pmos  w=6u   l=0.13u
XEPP   pp     swapb  vdd    vdd    sg13_lv_pmos  w=12u  l=0.13u

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------

* Each stage is AC coupled and self biased, because a DC coupled chain of
* small-signal inverters walks off its thresholds at 6 GHz.
XC0    y      a0     cap_cmim  w=7u  l=7u                             ; 74 fF
XRF0   a0     b0     vss    rhigh  w=0.5u  l=8u
XN0    b0     a0     vss    vss    sg13_lv_nmos  w=3u   l=0.13u
XP0    b0     a0     vdd    vdd    sg13_lv_pmos  w=6u   l=0.13u

XC1    b0     a1     cap_cmim  w=8u  l=8u                             ; 96 fF
XRF1   a1     b1     vss    rhigh  w=0.5u  l=8u
XN1    b1     a1     vss    vss    sg13_lv_nmos  w=4u   l=0.13u
XP1    b1     a1     vdd    vdd    sg13_lv_pmos  w=8u   l=0.13u

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* The last stage is AC coupled and self biased as well. A threshold offset
* between two DC coupled stages skews the duty cycle by several percent here.
XN2    c      b1     vss    vss    sg13_lv_nmos  w=8u   l=0.13u  ng=2 ; fanout 2
XP2    c      b1     vdd    vdd    sg13_lv_pmos  w=16u  l=0.13u  ng=2
XC3    c      a3     cap_cmim  w=16u  l=16u                           ; 380 fF, 0.85 of the swing
XRF3   a3     out    vss    rhigh  w=0.5u  l=8u
XN3    out    a3     vss    vss    sg13_lv_nmos  w=12u  l=0.13u  ng=4 ; 50 fF at 6 GHz
XP3    out    a3     vdd    vdd    sg13_lv_pmos  w=24u  l=0.13u  ng=4

.ends cml2cmos
