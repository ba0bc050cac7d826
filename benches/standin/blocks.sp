* Behavioural stand-ins for lane bring-up. Bench use only, never part of the IP.

.model sb_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model sb_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model sb_and d_and(rise_delay=3p fall_delay=3p)
.model sb_or d_or(rise_delay=3p fall_delay=3p)
.model sb_inv d_inverter(rise_delay=2p fall_delay=2p)
.model sb_buf d_buffer(rise_delay=2p fall_delay=2p)
.model sb_delay d_buffer(rise_delay=40p fall_delay=40p)

.subckt clkdiv_tx ck4 ck4b rst ck2i ck2ib ck2q ck2qb ck1 ck1b vdd vss
ain [ck4 ck4b rst] [dck dckb drst] sb_adc
ai dib dck null drst di dib sb_dff
aq dqb dckb null drst dq dqb sb_dff
a1 d1b di null drst d1 d1b sb_dff
aout [di dib dq dqb d1 d1b] [ck2i ck2ib ck2q ck2qb ck1 ck1b] sb_dac
.ends clkdiv_tx

* streams 0 and 1 are taken on the falling edge of Q, streams 2 and 3 on the falling edge of I
* and again on its rising edge, so each holds its byte over the windows of its stream
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck2i ck2ib ck2q ck2qb s0 s1 s2 s3 vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 ck2ib ck2qb ck2i ck2q] [e0 e1 e2 e3 e4 e5 e6 e7 fi fq ri rq] sb_adc
ar0 e0 fq null null r0 nr0 sb_dff
ar1 e1 fq null null r1 nr1 sb_dff
ar4 e4 fq null null r4 nr4 sb_dff
ar5 e5 fq null null r5 nr5 sb_dff
ar2a e2 fi null null r2a nr2a sb_dff
ar3a e3 fi null null r3a nr3a sb_dff
ar6a e6 fi null null r6a nr6a sb_dff
ar7a e7 fi null null r7a nr7a sb_dff
ar2 r2a ri null null r2 nr2 sb_dff
ar3 r3a ri null null r3 nr3 sb_dff
ar6 r6a ri null null r6 nr6 sb_dff
ar7 r7a ri null null r7 nr7 sb_dff
anq rq nq sb_inv
ani ri ni sb_inv
a0l [nq r0] m0l sb_and
a0h [rq r4] m0h sb_and
a1l [nq r1] m1l sb_and
a1h [rq r5] m1h sb_and
a2l [ri r2] m2l sb_and
a2h [ni r6] m2h sb_and
a3l [ri r3] m3l sb_and
a3h [ni r7] m3h sb_and
ao0 [m0l m0h] t0 sb_or
ao1 [m1l m1h] t1 sb_or
ao2 [m2l m2h] t2 sb_or
ao3 [m3l m3h] t3 sb_or
aout [t0 t1 t2 t3] [s0 s1 s2 s3] sb_dac
.ends ser8to4

.subckt mux4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 out vdd vss
ain [s0 s1 s2 s3 ck0 ck90 ck180 ck270] [t0 t1 t2 t3 p0 p90 p180 p270] sb_adc
aw0 [p0 p270 t0] w0 sb_and
aw1 [p90 p0 t1] w1 sb_and
aw2 [p180 p90 t2] w2 sb_and
aw3 [p270 p180 t3] w3 sb_and
aor [w0 w1 w2 w3] m sb_or
aout [m] [out] sb_dac
.ends mux4to1

.subckt predriver in up dn vdd vss
ain [in] [din] sb_adc
abuf din dup sb_buf
ainv din ddn sb_inv
aout [dup ddn] [up dn] sb_dac
.ends predriver

.subckt driver_nn up dn pad vdd vss
bsrc src vss V = {0.3*vdd}*(1 + tanh((v(up) - v(dn))/0.06))
rs src pad 50
.ends driver_nn

.subckt clock_rx in out vdd vss
bcmp cmp vss V = {vdd/2}*(1 + tanh((v(in) - 0.2)/0.02))
rout cmp out 100
cout out vss 20f
.ends clock_rx

.subckt delay_trim in
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39
+ t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79
+ out vdd vss
ain [in] [din] sb_adc
adel din ddel sb_delay
aout [ddel] [out] sb_dac
.ends delay_trim

.subckt clock_buf in ckp ckn vdd vss
ain [in] [din] sb_adc
abuf din dp sb_buf
ainv din dn sb_inv
aout [dp dn] [ckp ckn] sb_dac
.ends clock_buf

.subckt clkdiv_rx ckp ckn rst c4m c4mb c4s c4sb c2 c2b c1 c1b vdd vss
ain [ckp ckn rst] [dp dn drst] sb_adc
as dsb dp null drst ds dsb sb_dff
am dmb dn null drst dm dmb sb_dff
a2 d2b ds null drst d2 d2b sb_dff
a1 d1b d2 null drst d1 d1b sb_dff
aout [dm dmb ds dsb d2 d2b d1 d1b] [c4m c4mb c4s c4sb c2 c2b c1 c1b] sb_dac
.ends clkdiv_rx

.subckt slicer ck inp ref q qb vdd vss
bcmp cmp vss V = {vdd/2}*(1 + tanh((v(inp) - v(ref))/0.002))
ain [cmp ck] [dcmp dck] sb_adc
aff dcmp dck null null dq dqb sb_dff
aout [dq dqb] [q qb] sb_dac
.ends slicer

.subckt ref_ladder iref a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 ref_a ref_b vdd vss
rin iref vss 10k
bra ref_a vss V = 6.25m*res_scale*((v(a0) > {vdd/2}) + 2*(v(a1) > {vdd/2}) + 4*(v(a2) > {vdd/2})
+ + 8*(v(a3) > {vdd/2}) + 16*(v(a4) > {vdd/2}) + 32*(v(a5) > {vdd/2}))
brb ref_b vss V = 6.25m*res_scale*((v(b0) > {vdd/2}) + 2*(v(b1) > {vdd/2}) + 4*(v(b2) > {vdd/2})
+ + 8*(v(b3) > {vdd/2}) + 16*(v(b4) > {vdd/2}) + 32*(v(b5) > {vdd/2}))
.ends ref_ladder

* even and odd decisions of the 8 Gb/s stream, each pair shifted in, all four retimed on c2
.subckt deser1to4 d c4 c4b c2 c2b q0 q1 q2 q3 vdd vss
ain [d c4 c4b c2] [dd dc4 dc4b dc2] sb_adc
ae1 dd dc4 null null e1 ne1 sb_dff
ae0 e1 dc4 null null e0 ne0 sb_dff
ao1 dd dc4b null null o1 no1 sb_dff
ao0 o1 dc4b null null o0 no0 sb_dff
aq0 e0 dc2 null null r0 nr0 sb_dff
aq1 o0 dc2 null null r1 nr1 sb_dff
aq2 e1 dc2 null null r2 nr2 sb_dff
aq3 o1 dc2 null null r3 nr3 sb_dff
aout [r0 r1 r2 r3] [q0 q1 q2 q3] sb_dac
.ends deser1to4
