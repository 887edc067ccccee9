* ==============================================================================
* bank_coarse.sp  6-bit binary switched MIM bank, coarse tuning
* ==============================================================================

.subckt bank_coarse p n c0 c1 c2 c3 c4 c5 vdd vss

* An open switch has its drain and source held at 2/3 vdd by a divider from
* the inverted bit, with its gate at 0. Holding them at vdd would put more than
* 1.45 V from drain to gate at the top of the port swing at ff.

* MIM sides were set so that each bit adds exactly 2^k units of port
* capacitance in small signal, with the MSB 0.5 fF lighter to flatten the
* large-signal carry. The 7.3 fF unit lets the low mode, which tunes less
* than the high mode, cover its band at ss and ff.

* ------------------------------------------------------------------------------
* Bit 0
* ------------------------------------------------------------------------------

XCA0   p    x0   cap_cmim      w=2.635u   l=2.635u               ; 7.3 fF step
XCB0   n    y0   cap_cmim      w=2.635u   l=2.635u               ; 7.3 fF step
XMS0   x0   c0   y0   vss  sg13_lv_nmos  w=4.97u   l=0.13u  ng=1     ; Q about 40 when closed
XMN0   cb0  c0   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP0   cb0  c0   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRT0   cb0  m0   vss  rhigh        w=0.5u     l=34u              ; divider top, 100k
XRD0   m0   vss  vss  rhigh        w=0.5u     l=68u              ; divider bottom, 200k
XRX0   x0   m0   vss  rhigh        w=0.5u     l=15u              ; 44k, light tank load
XRY0   y0   m0   vss  rhigh        w=0.5u     l=15u              ; 44k, light tank load

* ------------------------------------------------------------------------------
* Bit 1
* ------------------------------------------------------------------------------

XCA1   p    x1   cap_cmim      w=3.590u   l=3.590u               ; 2 units
XCB1   n    y1   cap_cmim      w=3.590u   l=3.590u               ; 2 units
XMS1   x1   c1   y1   vss  sg13_lv_nmos  w=9.94u   l=0.13u  ng=2     ; 2 units
XMN1   cb1  c1   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP1   cb1  c1   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRT1   cb1  m1   vss  rhigh        w=0.5u     l=34u              ; divider top, 100k
XRD1   m1   vss  vss  rhigh        w=0.5u     l=68u              ; divider bottom, 200k
XRX1   x1   m1   vss  rhigh        w=0.5u     l=15u              ; 44k
XRY1   y1   m1   vss  rhigh        w=0.5u     l=15u              ; 44k

* ------------------------------------------------------------------------------
* Bit 2
* ------------------------------------------------------------------------------

XCA2   p    x2   cap_cmim      w=5.030u   l=5.030u               ; 4 units
XCB2   n    y2   cap_cmim      w=5.030u   l=5.030u               ; 4 units
XMS2   x2   c2   y2   vss  sg13_lv_nmos  w=19.88u  l=0.13u  ng=4     ; 4 units
XMN2   cb2  c2   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP2   cb2  c2   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRT2   cb2  m2   vss  rhigh        w=0.5u     l=34u              ; divider top, 100k
XRD2   m2   vss  vss  rhigh        w=0.5u     l=68u              ; divider bottom, 200k
XRX2   x2   m2   vss  rhigh        w=0.5u     l=15u              ; 44k
XRY2   y2   m2   vss  rhigh        w=0.5u     l=15u              ; 44k

* ------------------------------------------------------------------------------
* Bit 3
* ------------------------------------------------------------------------------

XCA3   p    x3   cap_cmim      w=7.080u   l=7.080u               ; 8 units
XCB3   n    y3   cap_cmim      w=7.080u   l=7.080u               ; 8 units
XMS3   x3   c3   y3   vss  sg13_lv_nmos  w=39.76u  l=0.13u  ng=8     ; 8 units
XMN3   cb3  c3   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP3   cb3  c3   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRT3   cb3  m3   vss  rhigh        w=0.5u     l=34u              ; divider top, 100k
XRD3   m3   vss  vss  rhigh        w=0.5u     l=68u              ; divider bottom, 200k
XRX3   x3   m3   vss  rhigh        w=0.5u     l=15u              ; 44k
XRY3   y3   m3   vss  rhigh        w=0.5u     l=15u              ; 44k

* ------------------------------------------------------------------------------
* Bit 4
* ------------------------------------------------------------------------------

XCA4   p    x4   cap_cmim      w=9.995u   l=9.995u               ; 16 units
XCB4   n    y4   cap_cmim      w=9.995u   l=9.995u               ; 16 units
XMS4   x4   c4   y4   vss  sg13_lv_nmos  w=79.52u  l=0.13u  ng=16    ; 16 units
XMN4   cb4  c4   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP4   cb4  c4   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRT4   cb4  m4   vss  rhigh        w=0.5u     l=34u              ; divider top, 100k
XRD4   m4   vss  vss  rhigh        w=0.5u     l=68u              ; divider bottom, 200k
XRX4   x4   m4   vss  rhigh        w=0.5u     l=15u              ; 44k
XRY4   y4   m4   vss  rhigh        w=0.5u     l=15u              ; 44k

* ------------------------------------------------------------------------------
* Bit 5
* ------------------------------------------------------------------------------

XCA5   p    x5   cap_cmim      w=14.120u  l=14.120u              ; 32 units
XCB5   n    y5   cap_cmim      w=14.120u  l=14.120u              ; 32 units
XMS5   x5   c5   y5   vss  sg13_lv_nmos  w=159.04u l=0.13u  ng=32    ; 32 units
XMN5   cb5  c5   vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1     ; static driver
XMP5   cb5  c5   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1     ; static driver
XRT5   cb5  m5   vss  rhigh        w=0.5u     l=34u              ; divider top, 100k
XRD5   m5   vss  vss  rhigh        w=0.5u     l=68u              ; divider bottom, 200k
XRX5   x5   m5   vss  rhigh        w=0.5u     l=15u              ; 44k
XRY5   y5   m5   vss  rhigh        w=0.5u     l=15u              ; 44k

.ends bank_coarse
