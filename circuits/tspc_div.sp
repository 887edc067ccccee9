* ==============================================================================
* tspc_div.sp  Divide by 12 or 9 in TSPC 2/3 cells, retimed
* ==============================================================================

.subckt tspc_div in mode_high div_clk vdd vss

* ------------------------------------------------------------------------------
* Clock and mode
* ------------------------------------------------------------------------------

XNI1   ckb       in        vss    vss  sg13_lv_nmos  w=1u    l=0.13u    ; small load on cml2cmos
XPI1   ckb       in        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XNI2   ck        ckb       vss    vss  sg13_lv_nmos  w=3u    l=0.13u    ; sharp edges for the first cell
XPI2   ck        ckb       vdd    vdd  sg13_lv_pmos  w=6u    l=0.13u

XNM    mode_low  mode_high vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XPM    mode_low  mode_high vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Cell 1, divide by 2 (mode_high) or 3, on ck
* ------------------------------------------------------------------------------

* Flop A computes a = NOR(a, b AND mode_low) and flop B delays a by one
* cycle. Every start state reaches the count loop within two clocks,
* because a = b = 1 leads to a = 0.

* flop A
XP1A1  u1a1      a1        vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u    ; three in series, sized for 3.6 GHz at ss
XP1A2  u1a2      b1        u1a1   vdd  sg13_lv_pmos  w=3u    l=0.13u
XP1A3  u1a2      mode_low  u1a1   vdd  sg13_lv_pmos  w=3u    l=0.13u
XP1A4  x1a       ck        u1a2   vdd  sg13_lv_pmos  w=3u    l=0.13u    ; clock next to x1a against charge sharing
XN1A1  x1a       a1        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN1A2  x1a       b1        d1a1   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN1A3  d1a1      mode_low  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP1A5  y1a       ck        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XN1A6  y1a       x1a       d1a2   vss  sg13_lv_nmos  w=1.5u  l=0.13u
XN1A7  d1a2      ck        vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u
XP1A8  a1        y1a       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; a1 feeds back and drives ab1
XN1A9  a1        ck        d1a3   vss  sg13_lv_nmos  w=1.5u  l=0.13u
XN1A10 d1a3      y1a       vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u
XP1C   ab1       a1        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN1C   ab1       a1        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* flop B
XP1B1  u1b1      ab1       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XP1B2  x1b       ck        u1b1   vdd  sg13_lv_pmos  w=2u    l=0.13u
XN1B1  x1b       ab1       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP1B5  y1b       ck        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XN1B6  y1b       x1b       d1b2   vss  sg13_lv_nmos  w=1.5u  l=0.13u
XN1B7  d1b2      ck        vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u
XP1B8  b1        y1b       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XN1B9  b1        ck        d1b3   vss  sg13_lv_nmos  w=1.5u  l=0.13u
XN1B10 d1b3      y1b       vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u
XP1O   b1b       b1        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; rises one gate after the fast fall of b1
XN1O   b1b       b1        vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XP1P   c2n       b1b       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XN1P   c2n       b1b       vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XP1Q   ck2       c2n       vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u    ; clock of cell 2, after the retimer clock
XN1Q   ck2       c2n       vss    vss  sg13_lv_nmos  w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Cell 2, divide by 2 (mode_high) or 3, on ck2
* ------------------------------------------------------------------------------

* flop A
XP2A1  u2a1      a2        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP2A2  u2a2      b2        u2a1   vdd  sg13_lv_pmos  w=1u    l=0.13u
XP2A3  u2a2      mode_low  u2a1   vdd  sg13_lv_pmos  w=1u    l=0.13u
XP2A4  x2a       ck2       u2a2   vdd  sg13_lv_pmos  w=1u    l=0.13u
XN2A1  x2a       a2        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN2A2  x2a       b2        d2a1   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN2A3  d2a1      mode_low  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP2A5  y2a       ck2       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN2A6  y2a       x2a       d2a2   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN2A7  d2a2      ck2       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP2A8  a2        y2a       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN2A9  a2        ck2       d2a3   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN2A10 d2a3      y2a       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP2C   ck3       a2        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; ab2, also the clock of cell 3
XN2C   ck3       a2        vss    vss  sg13_lv_nmos  w=1u    l=0.13u

* flop B
XP2B1  u2b1      ck3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP2B2  x2b       ck2       u2b1   vdd  sg13_lv_pmos  w=1u    l=0.13u
XN2B1  x2b       ck3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP2B5  y2b       ck2       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN2B6  y2b       x2b       d2b2   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN2B7  d2b2      ck2       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP2B8  b2        y2b       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN2B9  b2        ck2       d2b3   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN2B10 d2b3      y2b       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Cell 3, divide by 3 on ck3, used in mode_high
* ------------------------------------------------------------------------------

* flop A
XP3A1  u3a1      a3        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP3A2  u3a2      b3        u3a1   vdd  sg13_lv_pmos  w=1u    l=0.13u
XP3A4  x3a       ck3       u3a2   vdd  sg13_lv_pmos  w=1u    l=0.13u
XN3A1  x3a       a3        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN3A2  x3a       b3        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP3A5  y3a       ck3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN3A6  y3a       x3a       d3a2   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN3A7  d3a2      ck3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP3A8  a3        y3a       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN3A9  a3        ck3       d3a3   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN3A10 d3a3      y3a       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP3C   ab3       a3        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN3C   ab3       a3        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* flop B
XP3B1  u3b1      ab3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP3B2  x3b       ck3       u3b1   vdd  sg13_lv_pmos  w=1u    l=0.13u
XN3B1  x3b       ab3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP3B5  y3b       ck3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN3B6  y3b       x3b       d3b2   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN3B7  d3b2      ck3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP3B8  b3        y3b       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN3B9  b3        ck3       d3b3   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN3B10 d3b3      y3b       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------

* The first retimer picks a3 or a2 on the rising edge of b1b, which follows
* the fast falling edge of b1 by one gate. Cells 2 and 3 are clocked two
* gates later on the same edge, which keeps a2 from racing the retimer and
* leaves them two ck cycles (three in the low mode) to settle. r1 then
* changes a gate and a flop delay after a ck edge, inside one ck period at
* ss, and the final flop aligns div_clk to ck.
XPR1   ur1       mode_high vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XPR2   ur1       a3        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XPR3   ur2       mode_low  ur1    vdd  sg13_lv_pmos  w=2u    l=0.13u
XPR4   ur2       a2        ur1    vdd  sg13_lv_pmos  w=2u    l=0.13u
XPR5   xr1       b1b       ur2    vdd  sg13_lv_pmos  w=2u    l=0.13u
XNR1   xr1       mode_high dr1    vss  sg13_lv_nmos  w=1u    l=0.13u
XNR2   dr1       a3        vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XNR3   xr1       mode_low  dr2    vss  sg13_lv_nmos  w=1u    l=0.13u
XNR4   dr2       a2        vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XPR6   yr1       b1b       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XNR6   yr1       xr1       dr3    vss  sg13_lv_nmos  w=2u    l=0.13u    ; fast evaluate keeps the r1 glitch small
XNR7   dr3       b1b       vss    vss  sg13_lv_nmos  w=2u    l=0.13u
XPR8   r1        yr1       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XNR9   r1        b1b       dr4    vss  sg13_lv_nmos  w=1u    l=0.13u
XNR10  dr4       yr1       vss    vss  sg13_lv_nmos  w=1u    l=0.13u

* final flop and driver
XPF1   uf1       r1        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XPF2   xf        ck        uf1    vdd  sg13_lv_pmos  w=2u    l=0.13u
XNF1   xf        r1        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XPF5   yf        ck        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XNF6   yf        xf        df2    vss  sg13_lv_nmos  w=2u    l=0.13u    ; fast evaluate keeps the q glitch small
XNF7   df2       ck        vss    vss  sg13_lv_nmos  w=2u    l=0.13u
XPF8   q         yf        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XNF9   q         ck        df3    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; weak, same reason
XNF10  df3       yf        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XPO    div_clk   q         vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; 15 fF and wire
XNO    div_clk   q         vss    vss  sg13_lv_nmos  w=1u    l=0.13u

.ends tspc_div
