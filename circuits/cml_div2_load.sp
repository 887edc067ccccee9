* ==============================================================================
* cml_div2_load.sp  Dummy input load matching the CML divider
* ==============================================================================

.subckt cml_div2_load inp inn ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMB    ib     ib     vss    vss  sg13_lv_nmos  w=8u    l=0.5u  ng=2    ; 50 uA diode, as cml_div2
XRT    vdd    gbias  vss    rhigh  w=0.5u  l=6u                           ; RT of cml_div2
XRB    gbias  vss    vss    rhigh  w=0.5u  l=22u                          ; RB of cml_div2

* ------------------------------------------------------------------------------
* Input stage, cml_div2 with flip low
* ------------------------------------------------------------------------------

XCP    inp    gp     cap_cmim  w=5u  l=5u                                 ; CP of cml_div2
XCN    inn    gn     cap_cmim  w=5u  l=5u                                 ; CN of cml_div2
XRP    gp     gbias  vss    rhigh  w=0.5u  l=7u                           ; RP of cml_div2
XRN    gn     gbias  vss    rhigh  w=0.5u  l=7u                           ; RN of cml_div2

XTI    si     ib     vss    vss  sg13_lv_nmos  w=128u  l=0.5u  ng=32   ; same 800 uA tail
XSA    sa     vdd    si     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2      ; SA of cml_div2
XSB    sb     vss    si     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; idle pair
XA1    xn     gp     sa     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2      ; A1 of cml_div2
XA2    xp     gn     sa     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2      ; A2 of cml_div2
XB1    xn     gn     sb     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2      ; B1 of cml_div2
XB2    xp     gp     sb     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2      ; B2 of cml_div2

XRC    vdd    xtop   vss    rppd   w=2u  l=0.9u                           ; RC of cml_div2
XRLP   xtop   xp     vss    rppd   w=1u  l=3u                             ; RLP of cml_div2
XRLN   xtop   xn     vss    rppd   w=1u  l=3u                             ; RLN of cml_div2

* ------------------------------------------------------------------------------
* Latch clock gates
* ------------------------------------------------------------------------------

* The latch clock devices load xp and xn as in cml_div2, but their tails are
* left out to save the latch current. The input capacitance depends little on
* this load, because each input's live and idle pairs drain into opposite
* outputs and their Miller terms cancel.
XMC1   vdd    xp     mt     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4      ; MC1 of cml_div2
XMC2   vdd    xn     mt     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4      ; MC2 of cml_div2
XSC1   vdd    xn     st     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4      ; SC1 of cml_div2
XSC2   vdd    xp     st     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4      ; SC2 of cml_div2

.ends cml_div2_load
