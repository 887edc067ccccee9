* ==============================================================================
* bank_fine.sp  6-bit switched MIM bank behind series MIM dividers
* ==============================================================================

.subckt bank_fine p n f0 f1 f2 f3 f4 f5 vdd vss

* The bits switch capacitance at zp and zn, which reach the port through the
* series MIMs, so each step is about 1/11 of its size at z. The switch nodes
* see little swing behind the divider and are biased from the inverted bit.

* MIM sides were set so that each bit adds exactly 2^k units at z in small
* signal, with the MSB 0.45 fF lighter to flatten the large-signal carry.

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

XCSP   p    zp   cap_cmim      w=12.543u  l=12.543u              ; series, 238 fF
XCSN   n    zn   cap_cmim      w=12.543u  l=12.543u              ; series, 238 fF
XCZ    zp   zn   cap_cmim      w=12.857u  l=12.857u              ; fixed shunt at z
XRZP   zp   vss  vss  rhigh        w=0.5u     l=15u              ; dc path, 44k
XRZN   zn   vss  vss  rhigh        w=0.5u     l=15u              ; dc path, 44k

* ------------------------------------------------------------------------------
* Bits
* ------------------------------------------------------------------------------

XCA0   zp   x0   cap_cmim      w=1.340u   l=1.340u               ; 1.87 fF step at z
XCB0   zn   y0   cap_cmim      w=1.340u   l=1.340u               ; 1.87 fF step at z
XMS0   x0   f0   y0   vss  sg13_lv_nmos  w=1.05u   l=0.13u  ng=1     ; wider than binary, keeps the MIM above 1.14 um
XMN0   fb0  f0   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP0   fb0  f0   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRX0   x0   fb0  vss  rhigh        w=0.5u     l=7.5u             ; 22k
XRY0   y0   fb0  vss  rhigh        w=0.5u     l=7.5u             ; 22k

XCA1   zp   x1   cap_cmim      w=1.745u   l=1.745u               ; 2 units
XCB1   zn   y1   cap_cmim      w=1.745u   l=1.745u               ; 2 units
XMS1   x1   f1   y1   vss  sg13_lv_nmos  w=1.68u   l=0.13u  ng=2     ; 2 units
XMN1   fb1  f1   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP1   fb1  f1   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRX1   x1   fb1  vss  rhigh        w=0.5u     l=7.5u             ; 22k
XRY1   y1   fb1  vss  rhigh        w=0.5u     l=7.5u             ; 22k

XCA2   zp   x2   cap_cmim      w=2.430u   l=2.430u               ; 4 units
XCB2   zn   y2   cap_cmim      w=2.430u   l=2.430u               ; 4 units
XMS2   x2   f2   y2   vss  sg13_lv_nmos  w=3.36u   l=0.13u  ng=4     ; 4 units
XMN2   fb2  f2   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP2   fb2  f2   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRX2   x2   fb2  vss  rhigh        w=0.5u     l=7.5u             ; 22k
XRY2   y2   fb2  vss  rhigh        w=0.5u     l=7.5u             ; 22k

XCA3   zp   x3   cap_cmim      w=3.420u   l=3.420u               ; 8 units
XCB3   zn   y3   cap_cmim      w=3.420u   l=3.420u               ; 8 units
XMS3   x3   f3   y3   vss  sg13_lv_nmos  w=6.72u   l=0.13u  ng=8     ; 8 units
XMN3   fb3  f3   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP3   fb3  f3   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRX3   x3   fb3  vss  rhigh        w=0.5u     l=7.5u             ; 22k
XRY3   y3   fb3  vss  rhigh        w=0.5u     l=7.5u             ; 22k

XCA4   zp   x4   cap_cmim      w=4.840u   l=4.840u               ; 16 units
XCB4   zn   y4   cap_cmim      w=4.840u   l=4.840u               ; 16 units
XMS4   x4   f4   y4   vss  sg13_lv_nmos  w=13.44u  l=0.13u  ng=16    ; 16 units
XMN4   fb4  f4   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP4   fb4  f4   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRX4   x4   fb4  vss  rhigh        w=0.5u     l=7.5u             ; 22k
XRY4   y4   fb4  vss  rhigh        w=0.5u     l=7.5u             ; 22k

XCA5   zp   x5   cap_cmim      w=6.830u   l=6.830u               ; 32 units
XCB5   zn   y5   cap_cmim      w=6.830u   l=6.830u               ; 32 units
XMS5   x5   f5   y5   vss  sg13_lv_nmos  w=26.88u  l=0.13u  ng=32    ; 32 units
XMN5   fb5  f5   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP5   fb5  f5   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRX5   x5   fb5  vss  rhigh        w=0.5u     l=7.5u             ; 22k
XRY5   y5   fb5  vss  rhigh        w=0.5u     l=7.5u             ; 22k

.ends bank_fine
