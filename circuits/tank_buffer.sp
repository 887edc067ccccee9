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
XMT    tail   nbias  vss    vss    sg13_lv_nmos  w=13u  l=0.26u ng=2  ; 0.65 mA tail, 13:1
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

XM1    outn   gp     tail   vss    sg13_lv_nmos  w=6u   l=0.2u  ng=2  ; 1.2 um2 for offset
XM2    outp   gn     tail   vss    sg13_lv_nmos  w=6u   l=0.2u  ng=2
XRLP   vdd    outp   vss    rppd   w=1u    l=5.3u                     ; 1.4 k, 0.7 V common mode
XRLN   vdd    outn   vss    rppd   w=1u    l=5.3u

.ends tank_buffer
