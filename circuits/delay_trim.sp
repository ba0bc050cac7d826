.subckt delay_trim_step a b t vdd vss
Nload_a t a t vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins give about 1.1 ps at ff and 1.5 ps at ss per step
Nload_b t b t vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ twin of load_a on the inverted node
.ends delay_trim_step

.subckt delay_trim in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 out vdd vss

* LOADED CHAIN
* The load gates sit on the chain and their source and drain on tk, so the trim lines carry
* the load current and must be held by a static driver. A floating tk line shifts the delay.
Nstage0_p n0 in vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage0_n n0 in vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage1_p n1 n0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage1_n n1 n0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage2_p n2 n1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage2_n n2 n1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage3_p n3 n2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage3_n n3 n2 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage4_p n4 n3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage4_n n4 n3 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage5_p n5 n4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage5_n n5 n4 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage6_p n6 n5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage6_n n6 n5 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage7_p n7 n6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage7_n n7 n6 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage8_p n8 n7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage8_n n8 n7 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage9_p n9 n8 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage9_n n9 n8 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage10_p n10 n9 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage10_n n10 n9 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage11_p n11 n10 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage11_n n11 n10 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage12_p n12 n11 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage12_n n12 n11 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage13_p n13 n12 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage13_n n13 n12 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage14_p n14 n13 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage14_n n14 n13 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff
Nstage15_p n15 n14 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ equal to the nmos, so both edges see the same drive
Nstage15_n n15 n14 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ weak enough that each step still adds 1.1 ps at ff

* OUTPUT BUFFER
Nbuffer0_p n16 n15 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same size as a chain stage
Nbuffer0_n n16 n15 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ same size as a chain stage
Nbuffer1_p out n16 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives clock_buf and its wire
Nbuffer1_n out n16 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives clock_buf and its wire

* TRIM STEPS
* Step k loads pair k mod 8, so the load grows evenly along the chain and no node slows alone.
Xstep0 n0 n1 t0 vdd vss delay_trim_step
Xstep1 n2 n3 t1 vdd vss delay_trim_step
Xstep2 n4 n5 t2 vdd vss delay_trim_step
Xstep3 n6 n7 t3 vdd vss delay_trim_step
Xstep4 n8 n9 t4 vdd vss delay_trim_step
Xstep5 n10 n11 t5 vdd vss delay_trim_step
Xstep6 n12 n13 t6 vdd vss delay_trim_step
Xstep7 n14 n15 t7 vdd vss delay_trim_step
Xstep8 n0 n1 t8 vdd vss delay_trim_step
Xstep9 n2 n3 t9 vdd vss delay_trim_step
Xstep10 n4 n5 t10 vdd vss delay_trim_step
Xstep11 n6 n7 t11 vdd vss delay_trim_step
Xstep12 n8 n9 t12 vdd vss delay_trim_step
Xstep13 n10 n11 t13 vdd vss delay_trim_step
Xstep14 n12 n13 t14 vdd vss delay_trim_step
Xstep15 n14 n15 t15 vdd vss delay_trim_step
Xstep16 n0 n1 t16 vdd vss delay_trim_step
Xstep17 n2 n3 t17 vdd vss delay_trim_step
Xstep18 n4 n5 t18 vdd vss delay_trim_step
Xstep19 n6 n7 t19 vdd vss delay_trim_step
Xstep20 n8 n9 t20 vdd vss delay_trim_step
Xstep21 n10 n11 t21 vdd vss delay_trim_step
Xstep22 n12 n13 t22 vdd vss delay_trim_step
Xstep23 n14 n15 t23 vdd vss delay_trim_step
Xstep24 n0 n1 t24 vdd vss delay_trim_step
Xstep25 n2 n3 t25 vdd vss delay_trim_step
Xstep26 n4 n5 t26 vdd vss delay_trim_step
Xstep27 n6 n7 t27 vdd vss delay_trim_step
Xstep28 n8 n9 t28 vdd vss delay_trim_step
Xstep29 n10 n11 t29 vdd vss delay_trim_step
Xstep30 n12 n13 t30 vdd vss delay_trim_step
Xstep31 n14 n15 t31 vdd vss delay_trim_step
Xstep32 n0 n1 t32 vdd vss delay_trim_step
Xstep33 n2 n3 t33 vdd vss delay_trim_step
Xstep34 n4 n5 t34 vdd vss delay_trim_step
Xstep35 n6 n7 t35 vdd vss delay_trim_step
Xstep36 n8 n9 t36 vdd vss delay_trim_step
Xstep37 n10 n11 t37 vdd vss delay_trim_step
Xstep38 n12 n13 t38 vdd vss delay_trim_step
Xstep39 n14 n15 t39 vdd vss delay_trim_step
Xstep40 n0 n1 t40 vdd vss delay_trim_step
Xstep41 n2 n3 t41 vdd vss delay_trim_step
Xstep42 n4 n5 t42 vdd vss delay_trim_step
Xstep43 n6 n7 t43 vdd vss delay_trim_step
Xstep44 n8 n9 t44 vdd vss delay_trim_step
Xstep45 n10 n11 t45 vdd vss delay_trim_step
Xstep46 n12 n13 t46 vdd vss delay_trim_step
Xstep47 n14 n15 t47 vdd vss delay_trim_step
Xstep48 n0 n1 t48 vdd vss delay_trim_step
Xstep49 n2 n3 t49 vdd vss delay_trim_step
Xstep50 n4 n5 t50 vdd vss delay_trim_step
Xstep51 n6 n7 t51 vdd vss delay_trim_step
Xstep52 n8 n9 t52 vdd vss delay_trim_step
Xstep53 n10 n11 t53 vdd vss delay_trim_step
Xstep54 n12 n13 t54 vdd vss delay_trim_step
Xstep55 n14 n15 t55 vdd vss delay_trim_step
Xstep56 n0 n1 t56 vdd vss delay_trim_step
Xstep57 n2 n3 t57 vdd vss delay_trim_step
Xstep58 n4 n5 t58 vdd vss delay_trim_step
Xstep59 n6 n7 t59 vdd vss delay_trim_step
Xstep60 n8 n9 t60 vdd vss delay_trim_step
Xstep61 n10 n11 t61 vdd vss delay_trim_step
Xstep62 n12 n13 t62 vdd vss delay_trim_step
Xstep63 n14 n15 t63 vdd vss delay_trim_step
Xstep64 n0 n1 t64 vdd vss delay_trim_step
Xstep65 n2 n3 t65 vdd vss delay_trim_step
Xstep66 n4 n5 t66 vdd vss delay_trim_step
Xstep67 n6 n7 t67 vdd vss delay_trim_step
Xstep68 n8 n9 t68 vdd vss delay_trim_step
Xstep69 n10 n11 t69 vdd vss delay_trim_step
Xstep70 n12 n13 t70 vdd vss delay_trim_step
Xstep71 n14 n15 t71 vdd vss delay_trim_step
Xstep72 n0 n1 t72 vdd vss delay_trim_step
Xstep73 n2 n3 t73 vdd vss delay_trim_step
Xstep74 n4 n5 t74 vdd vss delay_trim_step
Xstep75 n6 n7 t75 vdd vss delay_trim_step
Xstep76 n8 n9 t76 vdd vss delay_trim_step
Xstep77 n10 n11 t77 vdd vss delay_trim_step
Xstep78 n12 n13 t78 vdd vss delay_trim_step
Xstep79 n14 n15 t79 vdd vss delay_trim_step

* WIRE LOADS
Cw_n0 n0 vss {0.15f*cap_scale*wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cw_n3 n3 vss {0.15f*cap_scale*wire_scale}
Cw_n4 n4 vss {0.15f*cap_scale*wire_scale}
Cw_n5 n5 vss {0.15f*cap_scale*wire_scale}
Cw_n6 n6 vss {0.15f*cap_scale*wire_scale}
Cw_n7 n7 vss {0.15f*cap_scale*wire_scale}
Cw_n8 n8 vss {0.15f*cap_scale*wire_scale}
Cw_n9 n9 vss {0.15f*cap_scale*wire_scale}
Cw_n10 n10 vss {0.15f*cap_scale*wire_scale}
Cw_n11 n11 vss {0.15f*cap_scale*wire_scale}
Cw_n12 n12 vss {0.15f*cap_scale*wire_scale}
Cw_n13 n13 vss {0.15f*cap_scale*wire_scale}
Cw_n14 n14 vss {0.15f*cap_scale*wire_scale}
Cw_n15 n15 vss {0.15f*cap_scale*wire_scale}
Cw_n16 n16 vss {0.15f*cap_scale*wire_scale}

.ends delay_trim
