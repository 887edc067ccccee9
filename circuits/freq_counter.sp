* ==============================================================================
* freq_counter.sp  Gated 8-bit ripple counter of the divided clock
* ==============================================================================

.subckt freq_counter in gate clr q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* ------------------------------------------------------------------------------
* Clock and gate
* ------------------------------------------------------------------------------

XNI1   ckb    in     vss    vss  sg13_lv_nmos  w=1u    l=0.13u      ; small load on cml2cmos
XPI1   ckb    in     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XNI2   ck     ckb    vss    vss  sg13_lv_nmos  w=2u    l=0.13u
XPI2   ck     ckb    vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u

* gate passes two flops on the falling input edge, so en changes only while
* ck is low and the gated clock carries whole pulses. The second flop has a
* clocked pull-down in its first stage to keep it from racing the first.

* first flop, sync = NOT gate
XPS1   ua     gate   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XPS2   xa     ckb    ua     vdd  sg13_lv_pmos  w=1u    l=0.13u
XNS1   xa     gate   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XPS3   ya     ckb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XNS2   ya     xa     da1    vss  sg13_lv_nmos  w=1u    l=0.13u
XNS3   da1    ckb    vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XPS4   sync   ya     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XNS4   sync   ckb    da2    vss  sg13_lv_nmos  w=1u    l=0.13u
XNS5   da2    ya     vss    vss  sg13_lv_nmos  w=1u    l=0.13u

* second flop, en = gate one cycle later
XPT1   ub     sync   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XPT2   xb     ckb    ub     vdd  sg13_lv_pmos  w=1u    l=0.13u
XNT1   xb     sync   db0    vss  sg13_lv_nmos  w=1u    l=0.13u
XNT0   db0    ck     vss    vss  sg13_lv_nmos  w=1u    l=0.13u      ; stage 1 closed while ck is high
XPT3   yb     ckb    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XNT2   yb     xb     db1    vss  sg13_lv_nmos  w=2u    l=0.13u      ; fast evaluate keeps the en glitch small
XNT3   db1    ckb    vss    vss  sg13_lv_nmos  w=2u    l=0.13u
XPT4   en     yb     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XNT4   en     ckb    db2    vss  sg13_lv_nmos  w=1u    l=0.13u
XNT5   db2    yb     vss    vss  sg13_lv_nmos  w=1u    l=0.13u

* clock gate, gck = ck AND en
XPG1   gckb   ck     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XPG2   gckb   en     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XNG1   gckb   ck     dg     vss  sg13_lv_nmos  w=2u    l=0.13u
XNG2   dg     en     vss    vss  sg13_lv_nmos  w=2u    l=0.13u
XPG3   gck    gckb   vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u      ; drives the bit 0 clock
XNG3   gck    gckb   vss    vss  sg13_lv_nmos  w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Bit 0, TSPC toggle on gck
* ------------------------------------------------------------------------------

* gck rests low while gate is low, so only o0 is left floating, and the
* weak keeper holds it. q0 rises when o0 falls, so the counter counts up.
XP01   u0     o0     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u      ; bit 0 toggles at the full input rate
XP02   x0     gck    u0     vdd  sg13_lv_pmos  w=2u    l=0.13u
XN01   x0     o0     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP03   y0     gck    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XN02   y0     x0     e0     vss  sg13_lv_nmos  w=1u    l=0.13u
XN03   e0     gck    vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XP04   o0     y0     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XN04   o0     gck    f0     vss  sg13_lv_nmos  w=1u    l=0.13u
XN05   f0     y0     vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XN06   y0     clr    vss    vss  sg13_lv_nmos  w=3u    l=0.13u      ; clr pulls y0 low over the precharge device
XP07   q0     o0     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u
XN07   q0     o0     vss    vss  sg13_lv_nmos  w=1u    l=0.13u
XP08   o0     q0     vdd    vdd  sg13_lv_pmos  w=0.3u  l=1u         ; weak keeper, o0 floats while gck is low
XN08   o0     q0     vss    vss  sg13_lv_nmos  w=0.3u  l=1u
XP09   c1     q0     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u      ; clock of bit 1
XN09   c1     q0     vss    vss  sg13_lv_nmos  w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Bits 1 to 7, static master-slave toggles
* ------------------------------------------------------------------------------

* A stage clock may stop high as well as low, and a TSPC stage leaks away its
* state within microseconds at 125 C when its clock stops high. These stages
* are static for that reason. Each takes its clock pair from the stage before
* (c rises when the previous bit falls). clr pulls mb low. Every stage clock is
* high while the bits before it are cleared, so s follows mb to 0 through the
* open slave pass gate.

* bit 1
XN11   m1     q0     q1     vss  sg13_lv_nmos  w=1u    l=0.13u      ; wider pass devices for 1.5 GHz
XP11   m1     c1     q1     vdd  sg13_lv_pmos  w=1u    l=0.13u
XP12   u1     m1     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u      ; mb = NOR(m, clr)
XP13   mb1    clr    u1     vdd  sg13_lv_pmos  w=1u    l=0.13u
XN12   mb1    m1     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN13   mb1    clr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP14   mf1    mb1    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u      ; master keeper
XN14   mf1    mb1    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN15   m1     c1     mf1    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP15   m1     q0     mf1    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN16   s1     c1     mb1    vss  sg13_lv_nmos  w=1u    l=0.13u      ; slave pass gate
XP16   s1     q0     mb1    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP17   sb1    s1     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN17   sb1    s1     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP18   q1     sb1    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u      ; q = s, drives the logic and bit 2
XN18   q1     sb1    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN110  s1     q0     q1     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP110  s1     c1     q1     vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* bit 2
XN21   m2     q1     q2     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP21   m2     sb1    q2     vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP22   u2     m2     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP23   mb2    clr    u2     vdd  sg13_lv_pmos  w=1u    l=0.13u
XN22   mb2    m2     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN23   mb2    clr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP24   mf2    mb2    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN24   mf2    mb2    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN25   m2     sb1    mf2    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP25   m2     q1     mf2    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN26   s2     sb1    mb2    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP26   s2     q1     mb2    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP27   sb2    s2     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN27   sb2    s2     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP28   q2     sb2    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN28   q2     sb2    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN210  s2     q1     q2     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP210  s2     sb1    q2     vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* bit 3
XN31   m3     q2     q3     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP31   m3     sb2    q3     vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP32   u3     m3     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP33   mb3    clr    u3     vdd  sg13_lv_pmos  w=1u    l=0.13u
XN32   mb3    m3     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN33   mb3    clr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP34   mf3    mb3    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN34   mf3    mb3    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN35   m3     sb2    mf3    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP35   m3     q2     mf3    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN36   s3     sb2    mb3    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP36   s3     q2     mb3    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP37   sb3    s3     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN37   sb3    s3     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP38   q3     sb3    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN38   q3     sb3    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN310  s3     q2     q3     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP310  s3     sb2    q3     vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* bit 4
XN41   m4     q3     q4     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP41   m4     sb3    q4     vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP42   u4     m4     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP43   mb4    clr    u4     vdd  sg13_lv_pmos  w=1u    l=0.13u
XN42   mb4    m4     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN43   mb4    clr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP44   mf4    mb4    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN44   mf4    mb4    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN45   m4     sb3    mf4    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP45   m4     q3     mf4    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN46   s4     sb3    mb4    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP46   s4     q3     mb4    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP47   sb4    s4     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN47   sb4    s4     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP48   q4     sb4    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN48   q4     sb4    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN410  s4     q3     q4     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP410  s4     sb3    q4     vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* bit 5
XN51   m5     q4     q5     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP51   m5     sb4    q5     vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP52   u5     m5     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP53   mb5    clr    u5     vdd  sg13_lv_pmos  w=1u    l=0.13u
XN52   mb5    m5     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN53   mb5    clr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP54   mf5    mb5    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN54   mf5    mb5    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN55   m5     sb4    mf5    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP55   m5     q4     mf5    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN56   s5     sb4    mb5    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP56   s5     q4     mb5    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP57   sb5    s5     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN57   sb5    s5     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP58   q5     sb5    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN58   q5     sb5    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN510  s5     q4     q5     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP510  s5     sb4    q5     vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* bit 6
XN61   m6     q5     q6     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP61   m6     sb5    q6     vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP62   u6     m6     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP63   mb6    clr    u6     vdd  sg13_lv_pmos  w=1u    l=0.13u
XN62   mb6    m6     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN63   mb6    clr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP64   mf6    mb6    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN64   mf6    mb6    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN65   m6     sb5    mf6    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP65   m6     q5     mf6    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN66   s6     sb5    mb6    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP66   s6     q5     mb6    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP67   sb6    s6     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN67   sb6    s6     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP68   q6     sb6    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN68   q6     sb6    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN610  s6     q5     q6     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP610  s6     sb5    q6     vdd  sg13_lv_pmos  w=0.5u  l=0.13u

* bit 7
XN71   m7     q6     q7     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP71   m7     sb6    q7     vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP72   u7     m7     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XP73   mb7    clr    u7     vdd  sg13_lv_pmos  w=1u    l=0.13u
XN72   mb7    m7     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN73   mb7    clr    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP74   mf7    mb7    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN74   mf7    mb7    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN75   m7     sb6    mf7    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP75   m7     q6     mf7    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XN76   s7     sb6    mb7    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP76   s7     q6     mb7    vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XP77   sb7    s7     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN77   sb7    s7     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP78   q7     sb7    vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u
XN78   q7     sb7    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN710  s7     q6     q7     vss  sg13_lv_nmos  w=0.5u  l=0.13u
XP710  s7     sb6    q7     vdd  sg13_lv_pmos  w=0.5u  l=0.13u

.ends freq_counter
