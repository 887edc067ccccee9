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

XNM    mode_low  mode_high vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; static mode select
XPM    mode_low  mode_high vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Cell 1, divide by 2 (mode_high) or 3, on ck
* ------------------------------------------------------------------------------

* Flop A computes a = NOR(a, b AND mode_low) and flop B delays a by one
* cycle. Every start state reaches the count loop within two clocks,
* because a = b = 1 leads to a = 0.

* flop A
XP1A1  u1a1      a1        vdd    vdd  sg13_lv_pmos  w=3u    l=0.13u    ; three in series, sized for 3.6 GHz at ss
XP1A2  u1a2      b1        u1a1   vdd  sg13_lv_pmos  w=3u    l=0.13u    ; stack, as XP1A1
XP1A3  u1a2      mode_low  u1a1   vdd  sg13_lv_pmos  w=3u    l=0.13u    ; stack, as XP1A1
XP1A4  x1a       ck        u1a2   vdd  sg13_lv_pmos  w=3u    l=0.13u    ; clock next to x1a against charge sharing
XN1A1  x1a       a1        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; falls in either phase, not critical
XN1A2  x1a       b1        d1a1   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A1
XN1A3  d1a1      mode_low  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A1
XP1A5  y1a       ck        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; precharge within half a ck period
XN1A6  y1a       x1a       d1a2   vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; widened evaluate, 3.6 GHz at ss
XN1A7  d1a2      ck        vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; as XN1A6
XP1A8  a1        y1a       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; a1 feeds back and drives ab1
XN1A9  a1        ck        d1a3   vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; a1 pull-down, as XN1A6
XN1A10 d1a3      y1a       vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; as XN1A9
XP1C   ab1       a1        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; drives only the flop B input
XN1C   ab1       a1        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* flop B
XP1B1  u1b1      ab1       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; two in series, full ck rate
XP1B2  x1b       ck        u1b1   vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XP1B1, next to x1b
XN1B1  x1b       ab1       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A1
XP1B5  y1b       ck        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XP1A5
XN1B6  y1b       x1b       d1b2   vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; as XN1A6
XN1B7  d1b2      ck        vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; as XN1A7
XP1B8  b1        y1b       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; b1 feeds back and drives b1b
XN1B9  b1        ck        d1b3   vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; as XN1A9
XN1B10 d1b3      y1b       vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u    ; as XN1A10
XP1O   b1b       b1        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; rises one gate after the fast fall of b1
XN1O   b1b       b1        vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XP1P   c2n       b1b       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; taper into the ck2 driver
XN1P   c2n       b1b       vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XP1Q   ck2       c2n       vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u    ; clock of cell 2, after the retimer clock
XN1Q   ck2       c2n       vss    vss  sg13_lv_nmos  w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Cell 2, divide by 2 (mode_high) or 3, on ck2
* ------------------------------------------------------------------------------

* Cell 2 runs at half the ck rate or less, so its flops use 1 um PMOS and
* 0.5 um NMOS.

* flop A
XP2A1  u2a1      a2        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1A1
XP2A2  u2a2      b2        u2a1   vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1A2
XP2A3  u2a2      mode_low  u2a1   vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1A3
XP2A4  x2a       ck2       u2a2   vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1A4
XN2A1  x2a       a2        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A1
XN2A2  x2a       b2        d2a1   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A2
XN2A3  d2a1      mode_low  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A3
XP2A5  y2a       ck2       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1A5
XN2A6  y2a       x2a       d2a2   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A6
XN2A7  d2a2      ck2       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A7
XP2A8  a2        y2a       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1A8
XN2A9  a2        ck2       d2a3   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A9
XN2A10 d2a3      y2a       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1A10
XP2C   ck3       a2        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; ab2, also the clock of cell 3
XN2C   ck3       a2        vss    vss  sg13_lv_nmos  w=1u    l=0.13u

* flop B
XP2B1  u2b1      ck3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1B1
XP2B2  x2b       ck2       u2b1   vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1B2
XN2B1  x2b       ck3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1B1
XP2B5  y2b       ck2       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1B5
XN2B6  y2b       x2b       d2b2   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1B6
XN2B7  d2b2      ck2       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1B7
XP2B8  b2        y2b       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1B8
XN2B9  b2        ck2       d2b3   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1B9
XN2B10 d2b3      y2b       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1B10

* ------------------------------------------------------------------------------
* Cell 3, divide by 3 on ck3, used in mode_high
* ------------------------------------------------------------------------------

* Cell 3 runs at a quarter of the ck rate, and its flops keep the sizes of
* cell 2.

* flop A
XP3A1  u3a1      a3        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2A1
XP3A2  u3a2      b3        u3a1   vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2A2
XP3A4  x3a       ck3       u3a2   vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2A4
XN3A1  x3a       a3        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2A1
XN3A2  x3a       b3        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2A2
XP3A5  y3a       ck3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2A5
XN3A6  y3a       x3a       d3a2   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2A6
XN3A7  d3a2      ck3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2A7
XP3A8  a3        y3a       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2A8
XN3A9  a3        ck3       d3a3   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2A9
XN3A10 d3a3      y3a       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2A10
XP3C   ab3       a3        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP1C
XN3C   ab3       a3        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u

* flop B
XP3B1  u3b1      ab3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2B1
XP3B2  x3b       ck3       u3b1   vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2B2
XN3B1  x3b       ab3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2B1
XP3B5  y3b       ck3       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2B5
XN3B6  y3b       x3b       d3b2   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2B6
XN3B7  d3b2      ck3       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2B7
XP3B8  b3        y3b       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; as XP2B8
XN3B9  b3        ck3       d3b3   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2B9
XN3B10 d3b3      y3b       vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN2B10

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------

* The first retimer picks a3 or a2 on the rising edge of b1b, which follows
* the fast falling edge of b1 by one gate. Cells 2 and 3 are clocked two
* gates later on the same edge, which keeps a2 from racing the retimer and
* leaves them two ck cycles (three in the low mode) to settle. r1 then
* changes a gate and a flop delay after a ck edge, inside one ck period at
* ss, and the final flop aligns div_clk to ck.
XPR1   ur1       mode_high vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; three in series, data arrives late
XPR2   ur1       a3        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XPR1
XPR3   ur2       mode_low  ur1    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XPR1
XPR4   ur2       a2        ur1    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XPR1
XPR5   xr1       b1b       ur2    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XPR1, next to xr1
XNR1   xr1       mode_high dr1    vss  sg13_lv_nmos  w=1u    l=0.13u    ; two in series, same late data
XNR2   dr1       a3        vss    vss  sg13_lv_nmos  w=1u    l=0.13u    ; as XNR1
XNR3   xr1       mode_low  dr2    vss  sg13_lv_nmos  w=1u    l=0.13u    ; as XNR1
XNR4   dr2       a2        vss    vss  sg13_lv_nmos  w=1u    l=0.13u    ; as XNR1
XPR6   yr1       b1b       vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; precharge has a whole ck period
XNR6   yr1       xr1       dr3    vss  sg13_lv_nmos  w=2u    l=0.13u    ; fast evaluate keeps the r1 glitch small
XNR7   dr3       b1b       vss    vss  sg13_lv_nmos  w=2u    l=0.13u    ; as XNR6
XPR8   r1        yr1       vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; r1 inside one ck period
XNR9   r1        b1b       dr4    vss  sg13_lv_nmos  w=1u    l=0.13u    ; weak against the r1 glitch
XNR10  dr4       yr1       vss    vss  sg13_lv_nmos  w=1u    l=0.13u    ; as XNR9

* final flop and driver
XPF1   uf1       r1        vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XP1B1
XPF2   xf        ck        uf1    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; as XP1B2
XNF1   xf        r1        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XN1B1
XPF5   yf        ck        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; precharge, light load on yf
XNF6   yf        xf        df2    vss  sg13_lv_nmos  w=2u    l=0.13u    ; fast evaluate keeps the q glitch small
XNF7   df2       ck        vss    vss  sg13_lv_nmos  w=2u    l=0.13u    ; as XNF6
XPF8   q         yf        vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u    ; q drives only XPO and XNO
XNF9   q         ck        df3    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; weak, same reason
XNF10  df3       yf        vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; as XNF9
XPO    div_clk   q         vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u    ; 15 fF and wire
XNO    div_clk   q         vss    vss  sg13_lv_nmos  w=1u    l=0.13u

.ends tspc_div
