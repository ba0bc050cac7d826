.subckt delay_trim_load node t vss
Nswitch node t store vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ small open-step load on the chain node, a third of a chain stage
Ncap vss store vss vss nmos_slvt l=20n nfin=60 asej=4.374e-14 adej=4.374e-14 psej=3.24e-06 pdej=3.24e-06 $ sets the step, about 0.8 ps at ff and 1.25 ps at ss on average, in proportion to the 36-fin chain
Cw_store store vss {0.15f*cap_scale*wire_scale}
.ends delay_trim_load

.subckt delay_trim_step a b t vss
Xload_a a t vss delay_trim_load
Xload_b b t vss delay_trim_load
.ends delay_trim_step

.subckt delay_trim in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 out vdd vss

* SPLIT
* The pass gate and the inverter start the two chains in anti-phase with about equal delay.
Npass_n in vdd a0 vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ matches split_inv at tt
Npass_p in vss a0 vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ matches split_inv at tt
Nsplit_inv_p b0 in vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ half a chain stage, so the chains start on sharp edges
Nsplit_inv_n b0 in vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ half a chain stage, so the chains start on sharp edges

* CHAIN A
Na1_p a1 a0 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na1_n a1 a0 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na2_p a2 a1 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na2_n a2 a1 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na3_p a3 a2 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na3_n a3 a2 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na4_p a4 a3 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na4_n a4 a3 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na5_p a5 a4 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na5_n a5 a4 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na6_p a6 a5 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na6_n a6 a5 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na7_p a7 a6 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na7_n a7 a6 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na8_p a8 a7 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na8_n a8 a7 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na9_p a9 a8 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na9_n a9 a8 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na10_p a10 a9 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na10_n a10 a9 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na11_p a11 a10 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na11_n a11 a10 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na12_p a12 a11 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na12_n a12 a11 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na13_p a13 a12 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na13_n a13 a12 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Na14_p a14 a13 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Na14_n a14 a13 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive

* CHAIN B
Nb1_p b1 b0 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb1_n b1 b0 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb2_p b2 b1 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb2_n b2 b1 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb3_p b3 b2 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb3_n b3 b2 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb4_p b4 b3 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb4_n b4 b3 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb5_p b5 b4 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb5_n b5 b4 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb6_p b6 b5 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb6_n b6 b5 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb7_p b7 b6 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb7_n b7 b6 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb8_p b8 b7 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb8_n b8 b7 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb9_p b9 b8 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb9_n b9 b8 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb10_p b10 b9 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb10_n b10 b9 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb11_p b11 b10 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb11_n b11 b10 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb12_p b12 b11 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb12_n b12 b11 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb13_p b13 b12 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb13_n b13 b12 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive
Nb14_p b14 b13 vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ slvt and 36 fins, so threshold mismatch moves the high time less
Nb14_n b14 b13 vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ equal to the pmos, so both edges see the same drive

* CROSS-COUPLED KEEPERS
* Every node pair is held in anti-phase, so each pair switches at its crossing and the two
* chains average their mismatch at every stage rather than every second one.
Nkeep_a0_p a0 b0 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a0_n a0 b0 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b0_p b0 a0 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b0_n b0 a0 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a1_p a1 b1 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a1_n a1 b1 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b1_p b1 a1 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b1_n b1 a1 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a2_p a2 b2 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a2_n a2 b2 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b2_p b2 a2 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b2_n b2 a2 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a3_p a3 b3 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a3_n a3 b3 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b3_p b3 a3 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b3_n b3 a3 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a4_p a4 b4 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a4_n a4 b4 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b4_p b4 a4 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b4_n b4 a4 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a5_p a5 b5 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a5_n a5 b5 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b5_p b5 a5 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b5_n b5 a5 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a6_p a6 b6 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a6_n a6 b6 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b6_p b6 a6 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b6_n b6 a6 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a7_p a7 b7 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a7_n a7 b7 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b7_p b7 a7 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b7_n b7 a7 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a8_p a8 b8 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a8_n a8 b8 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b8_p b8 a8 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b8_n b8 a8 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a9_p a9 b9 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a9_n a9 b9 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b9_p b9 a9 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b9_n b9 a9 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a10_p a10 b10 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a10_n a10 b10 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b10_p b10 a10 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b10_n b10 a10 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a11_p a11 b11 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a11_n a11 b11 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b11_p b11 a11 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b11_n b11 a11 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a12_p a12 b12 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a12_n a12 b12 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b12_p b12 a12 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b12_n b12 a12 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a13_p a13 b13 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a13_n a13 b13 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b13_p b13 a13 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b13_n b13 a13 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_a14_p a14 b14 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_a14_n a14 b14 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage
Nkeep_b14_p b14 a14 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage, aligns the crossing without stalling it
Nkeep_b14_n b14 a14 vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ a third of a stage

* OUTPUT BUFFER
Nbuffer0_p mid a14 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ half a chain stage, a light load on the last chain node
Nbuffer0_n mid a14 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ half a chain stage, a light load on the last chain node
Ndummy_p dummy b14 vdd vdd pmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ same gate load as buffer0 on chain b
Ndummy_n dummy b14 vss vss nmos_slvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=9.72e-07 pdej=9.72e-07 $ same gate load as buffer0 on chain b
Nbuffer1_p out mid vdd vdd pmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ drives clock_buf and its wire with a sharp edge, so clock_buf's mismatch counts less
Nbuffer1_n out mid vss vss nmos_slvt l=20n nfin=36 asej=2.624e-14 adej=2.624e-14 psej=1.944e-06 pdej=1.944e-06 $ drives clock_buf and its wire with a sharp edge, so clock_buf's mismatch counts less

* TRIM STEPS
* Step k loads pair 1 + (k mod 12) of both chains, one node of each polarity, so the load
* grows evenly along the line. Pairs 0, 13 and 14 carry no step and keep sharp edges at the ends.
Xstep0 a1 b1 t0 vss delay_trim_step
Xstep1 a2 b2 t1 vss delay_trim_step
Xstep2 a3 b3 t2 vss delay_trim_step
Xstep3 a4 b4 t3 vss delay_trim_step
Xstep4 a5 b5 t4 vss delay_trim_step
Xstep5 a6 b6 t5 vss delay_trim_step
Xstep6 a7 b7 t6 vss delay_trim_step
Xstep7 a8 b8 t7 vss delay_trim_step
Xstep8 a9 b9 t8 vss delay_trim_step
Xstep9 a10 b10 t9 vss delay_trim_step
Xstep10 a11 b11 t10 vss delay_trim_step
Xstep11 a12 b12 t11 vss delay_trim_step
Xstep12 a1 b1 t12 vss delay_trim_step
Xstep13 a2 b2 t13 vss delay_trim_step
Xstep14 a3 b3 t14 vss delay_trim_step
Xstep15 a4 b4 t15 vss delay_trim_step
Xstep16 a5 b5 t16 vss delay_trim_step
Xstep17 a6 b6 t17 vss delay_trim_step
Xstep18 a7 b7 t18 vss delay_trim_step
Xstep19 a8 b8 t19 vss delay_trim_step
Xstep20 a9 b9 t20 vss delay_trim_step
Xstep21 a10 b10 t21 vss delay_trim_step
Xstep22 a11 b11 t22 vss delay_trim_step
Xstep23 a12 b12 t23 vss delay_trim_step
Xstep24 a1 b1 t24 vss delay_trim_step
Xstep25 a2 b2 t25 vss delay_trim_step
Xstep26 a3 b3 t26 vss delay_trim_step
Xstep27 a4 b4 t27 vss delay_trim_step
Xstep28 a5 b5 t28 vss delay_trim_step
Xstep29 a6 b6 t29 vss delay_trim_step
Xstep30 a7 b7 t30 vss delay_trim_step
Xstep31 a8 b8 t31 vss delay_trim_step
Xstep32 a9 b9 t32 vss delay_trim_step
Xstep33 a10 b10 t33 vss delay_trim_step
Xstep34 a11 b11 t34 vss delay_trim_step
Xstep35 a12 b12 t35 vss delay_trim_step
Xstep36 a1 b1 t36 vss delay_trim_step
Xstep37 a2 b2 t37 vss delay_trim_step
Xstep38 a3 b3 t38 vss delay_trim_step
Xstep39 a4 b4 t39 vss delay_trim_step
Xstep40 a5 b5 t40 vss delay_trim_step
Xstep41 a6 b6 t41 vss delay_trim_step
Xstep42 a7 b7 t42 vss delay_trim_step
Xstep43 a8 b8 t43 vss delay_trim_step
Xstep44 a9 b9 t44 vss delay_trim_step
Xstep45 a10 b10 t45 vss delay_trim_step
Xstep46 a11 b11 t46 vss delay_trim_step
Xstep47 a12 b12 t47 vss delay_trim_step
Xstep48 a1 b1 t48 vss delay_trim_step
Xstep49 a2 b2 t49 vss delay_trim_step
Xstep50 a3 b3 t50 vss delay_trim_step
Xstep51 a4 b4 t51 vss delay_trim_step
Xstep52 a5 b5 t52 vss delay_trim_step
Xstep53 a6 b6 t53 vss delay_trim_step
Xstep54 a7 b7 t54 vss delay_trim_step
Xstep55 a8 b8 t55 vss delay_trim_step
Xstep56 a9 b9 t56 vss delay_trim_step
Xstep57 a10 b10 t57 vss delay_trim_step
Xstep58 a11 b11 t58 vss delay_trim_step
Xstep59 a12 b12 t59 vss delay_trim_step
Xstep60 a1 b1 t60 vss delay_trim_step
Xstep61 a2 b2 t61 vss delay_trim_step
Xstep62 a3 b3 t62 vss delay_trim_step
Xstep63 a4 b4 t63 vss delay_trim_step
Xstep64 a5 b5 t64 vss delay_trim_step
Xstep65 a6 b6 t65 vss delay_trim_step
Xstep66 a7 b7 t66 vss delay_trim_step
Xstep67 a8 b8 t67 vss delay_trim_step
Xstep68 a9 b9 t68 vss delay_trim_step
Xstep69 a10 b10 t69 vss delay_trim_step
Xstep70 a11 b11 t70 vss delay_trim_step
Xstep71 a12 b12 t71 vss delay_trim_step
Xstep72 a1 b1 t72 vss delay_trim_step
Xstep73 a2 b2 t73 vss delay_trim_step
Xstep74 a3 b3 t74 vss delay_trim_step
Xstep75 a4 b4 t75 vss delay_trim_step
Xstep76 a5 b5 t76 vss delay_trim_step
Xstep77 a6 b6 t77 vss delay_trim_step
Xstep78 a7 b7 t78 vss delay_trim_step
Xstep79 a8 b8 t79 vss delay_trim_step

* WIRE LOADS
Cw_a0 a0 vss {0.15f*cap_scale*wire_scale}
Cw_a1 a1 vss {0.15f*cap_scale*wire_scale}
Cw_a2 a2 vss {0.15f*cap_scale*wire_scale}
Cw_a3 a3 vss {0.15f*cap_scale*wire_scale}
Cw_a4 a4 vss {0.15f*cap_scale*wire_scale}
Cw_a5 a5 vss {0.15f*cap_scale*wire_scale}
Cw_a6 a6 vss {0.15f*cap_scale*wire_scale}
Cw_a7 a7 vss {0.15f*cap_scale*wire_scale}
Cw_a8 a8 vss {0.15f*cap_scale*wire_scale}
Cw_a9 a9 vss {0.15f*cap_scale*wire_scale}
Cw_a10 a10 vss {0.15f*cap_scale*wire_scale}
Cw_a11 a11 vss {0.15f*cap_scale*wire_scale}
Cw_a12 a12 vss {0.15f*cap_scale*wire_scale}
Cw_a13 a13 vss {0.15f*cap_scale*wire_scale}
Cw_a14 a14 vss {0.15f*cap_scale*wire_scale}
Cw_b0 b0 vss {0.15f*cap_scale*wire_scale}
Cw_b1 b1 vss {0.15f*cap_scale*wire_scale}
Cw_b2 b2 vss {0.15f*cap_scale*wire_scale}
Cw_b3 b3 vss {0.15f*cap_scale*wire_scale}
Cw_b4 b4 vss {0.15f*cap_scale*wire_scale}
Cw_b5 b5 vss {0.15f*cap_scale*wire_scale}
Cw_b6 b6 vss {0.15f*cap_scale*wire_scale}
Cw_b7 b7 vss {0.15f*cap_scale*wire_scale}
Cw_b8 b8 vss {0.15f*cap_scale*wire_scale}
Cw_b9 b9 vss {0.15f*cap_scale*wire_scale}
Cw_b10 b10 vss {0.15f*cap_scale*wire_scale}
Cw_b11 b11 vss {0.15f*cap_scale*wire_scale}
Cw_b12 b12 vss {0.15f*cap_scale*wire_scale}
Cw_b13 b13 vss {0.15f*cap_scale*wire_scale}
Cw_b14 b14 vss {0.15f*cap_scale*wire_scale}
Cw_mid mid vss {0.15f*cap_scale*wire_scale}
Cw_dummy dummy vss {0.15f*cap_scale*wire_scale}

.ends delay_trim
