* ==============================================================================
* ref_buffer.sp  Reference input chain and divide-by-4 control clock
* ==============================================================================

.subckt ref_buffer ref_in ref_clk clk_ctl vdd vss

* ------------------------------------------------------------------------------
* Input chain
* ------------------------------------------------------------------------------

XN1    r1       ref_in  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; small, slow input edge
XP1    r1       ref_in  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; twice XN1, trips near vdd/2
XN2    r2       r1      vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=2    ; fanout 2
XP2    r2       r1      vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2    ; fanout 2, equal edges
XN3    r3       r2      vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=4    ; fanout 3
XP3    r3       r2      vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4    ; fanout 3, equal edges
XN4    ref_clk  r3      vss  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=6    ; pulse_gen and ref_delay inputs
XP4    ref_clk  r3      vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=12   ; equal edges into both pulse paths

* ------------------------------------------------------------------------------
* Divider clock
* ------------------------------------------------------------------------------

* The divider is clocked from the inverted reference, so every clk_ctl edge
* follows a falling reference edge.
XN5    ck       r2      vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; eight gate loads
XP5    ck       r2      vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; eight gate loads, equal edges
XN6    ckb      ck      vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; eight gate loads
XP6    ckb      ck      vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; eight gate loads, equal edges

* ------------------------------------------------------------------------------
* Divide by 4
* ------------------------------------------------------------------------------

* Two-stage Johnson counter of static master-slave flops. All four states lie
* on the one cycle, so it needs no reset. Static latches are used because the
* floating nodes of dynamic flops stopped the operating point at -40 C.

* first flop, d = not x2
XT11N  m1       ckb     x2b  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; master gate
XT11P  m1       ck      x2b  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    ; master gate, passes the high level
XI11N  mb1      m1      vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; drives the slave gate and keeper
XI11P  mb1      m1      vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; twice XI11N, trips near vdd/2
XI12N  f1       mb1     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; weak keeper
XI12P  f1       mb1     vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; weak keeper
XT12N  m1       ck      f1   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; keeper gate, loses to the master gate
XT12P  m1       ckb     f1   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; keeper gate, loses to the master gate
XT13N  x1b      ck      mb1  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; slave gate
XT13P  x1b      ckb     mb1  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    ; slave gate, passes the high level
XI13N  x1       x1b     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; drives the next flop and keeper
XI13P  x1       x1b     vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; twice XI13N, trips near vdd/2
XI14N  h1       x1      vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; weak keeper
XI14P  h1       x1      vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; weak keeper
XT14N  x1b      ckb     h1   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; keeper gate, loses to the slave gate
XT14P  x1b      ck      h1   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; keeper gate, loses to the slave gate

* second flop, d = x1
XT21N  m2       ckb     x1   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; XT11N
XT21P  m2       ck      x1   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    ; XT11P
XI21N  mb2      m2      vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; XI11N
XI21P  mb2      m2      vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; XI11P
XI22N  f2       mb2     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; XI12N
XI22P  f2       mb2     vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; XI12P
XT22N  m2       ck      f2   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; XT12N
XT22P  m2       ckb     f2   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; XT12P
XT23N  x2b      ck      mb2  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; XT13N
XT23P  x2b      ckb     mb2  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    ; XT13P
XI23N  x2       x2b     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; XI13N
XI23P  x2       x2b     vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; XI13P
XI24N  h2       x2      vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; XI14N
XI24P  h2       x2      vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; XI14P
XT24N  x2b      ckb     h2   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    ; XT14N
XT24P  x2b      ck      h2   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1    ; XT14P

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

XN7    clk_ctl  x2b     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    ; logic clock pin and wire
XP7    clk_ctl  x2b     vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    ; equal edges at the logic

.ends ref_buffer
