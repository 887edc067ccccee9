* ==============================================================================
* inj_switch.sp  NMOS injection short across one tank port
* ==============================================================================

.subckt inj_switch p n g vdd vss

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------

XMS   p    g    n  vss  sg13_lv_nmos  w=96u  l=0.13u  ng=48  ; 22 ohm at the crossing, min L

* ------------------------------------------------------------------------------
* Gate rest level
* ------------------------------------------------------------------------------

* The rest level is 2/5 of vdd from five equal units, so that the ratio holds
* over the resistor corners. It keeps the switch off at the port's lowest swing
* and leaves room for the coupled pulse under the 1.45 V stress rule.
XRU1  vdd  u1   vss  rhigh  w=1u  l=8u                       ; divider unit
XRU2  u1   u2   vss  rhigh  w=1u  l=8u                       ; divider unit
XRU3  u2   g    vss  rhigh  w=1u  l=8u                       ; divider unit
XRL1  g    l1   vss  rhigh  w=1u  l=8u                       ; divider unit
XRL2  l1   vss  vss  rhigh  w=1u  l=8u                       ; divider unit

.ends inj_switch
