* ==============================================================================
* cml_div2_load.sp  Dummy input load matching the CML divider
* ==============================================================================

.subckt cml_div2_load inp inn ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMB    ib     ib     vss    vss  sg13_lv_nmos  w=8u    l=0.5u  ng=2    ; 50 uA diode, as cml_div2
XRT    vdd    gbias  vss    rhigh  w=0.5u  l=6u
XRB    gbias  vss    vss    rhigh  w=0.5u  l=22u

* ------------------------------------------------------------------------------
* Input stage, cml_div2 with flip low
* ------------------------------------------------------------------------------

XCP    inp    gp     cap_cmim  w=5u  l=5u
XCN    inn    gn     cap_cmim  w=5u  l=5u
XRP    gp     gbias  vss    rhigh  w=0.5u  l=7u
XRN    gn     gbias  vss    rhigh  w=0.5u  l=7u

XTI    si     ib     vss    vss  sg13_lv_nmos  w=128u  l=0.5u  ng=32   ; same 800 uA tail
XSA    sa     vdd    si     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2
XSB    sb     vss    si     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; idle pair
XA1    xn     gp     sa     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2
XA2    xp     gn     sa     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2
XB1    xn     gn     sb     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2
XB2    xp     gp     sb     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2

XRC    vdd    xtop   vss    rppd   w=2u  l=0.9u
XRLP   xtop   xp     vss    rppd   w=1u  l=3u
XRLN   xtop   xn     vss    rppd   w=1u  l=3u

* ------------------------------------------------------------------------------
* Latch clock gates
* ------------------------------------------------------------------------------

* The latch clock devices load xp and xn as in cml_div2, but their tails are
* left out to save the latch current. The input capacitance depends little on
* this load, because each input's live and idle pairs drain into opposite
* outputs and their Miller terms cancel.
XMC1   vdd    xp     mt     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
XMC2   vdd    xn     mt     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
XSC1   vdd    xn     st     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
XSC2   vdd    xp     st     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4

.ends cml_div2_load
