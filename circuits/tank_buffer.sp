* ==============================================================================
* tank_buffer.sp  CML buffer between a ring port and its loads
* ==============================================================================

.subckt tank_buffer inp inn outp outn ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The ib pin sits 0.2 V above the diode and serves as the gate bias of the pair,
* so the tail keeps its headroom whatever the ring's own common mode is.
XRB    ib     nbias  vss    rppd   w=1u    l=16u                      ; 4.2 k, 0.2 V at 50 uA
XMD    nbias  nbias  vss    vss    sg13_lv_nmos  w=1u   l=0.26u       ; 50 uA reference diode
XMT    tail   nbias  vss    vss    sg13_lv_nmos  w=18u  l=0.26u ng=2  ; 0.9 mA tail, 18:1
XCB    ib     vss    cap_cmim  w=8u  l=8u                             ; 96 fF, holds the gate bias

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

XCP    inp    gp     cap_cmim  w=7u  l=7u                             ; 74 fF, 0.85 of the port swing
XCN    inn    gn     cap_cmim  w=7u  l=7u
XRGP   gp     ib     vss    rhigh  w=0.5u  l=10u                      ; 27 k, corner near 80 MHz
XRGN   gn     ib     vss    rhigh  w=0.5u  l=10u

* ------------------------------------------------------------------------------
* Pair and loads
* ------------------------------------------------------------------------------

* The load is set by bandwidth. With an estimated 46 fF on each output
* (converters, divider input and wire) 1 k puts the pole near 3.5 GHz, and
* the 0.9 mA tail keeps the output common mode near 0.77 V. Note that the tail
* current sets part of the pair's input capacitance, so changing it moves the
* ring (down by about 2.5 MHz at tt from 0.65 to 0.9 mA).
XM1    outn   gp     tail   vss    sg13_lv_nmos  w=6u   l=0.2u  ng=2  ; 1.2 um2 for offset
XM2    outp   gn     tail   vss    sg13_lv_nmos  w=6u   l=0.2u  ng=2
XRLP   vdd    outp   vss    rppd   w=1u    l=3.8u                     ; 1.0 k
XRLN   vdd    outn   vss    rppd   w=1u    l=3.8u

.ends tank_buffer
