.subckt slicer ck inp ref q qb vdd vss

* CLOCK PHASE
Nckb_p ckb ck vdd vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ ends the evaluation, the reset has half a period
Nckb_n ckb ck vss vss nmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ starts the tail within a few ps of ck

* STRONGARM
Ntail tail ckb vdd vdd pmos_slvt l=20n nfin=14 asej=1.021e-14 adej=1.021e-14 psej=7.56e-07 pdej=7.56e-07 $ wider than the pair so the tail stays near vdd
Ninp drain_inp inp tail vdd pmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ 14 mV pair sigma before training, 0.4 fF of input
Nref drain_ref ref tail vdd pmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ matches the inp device
Nset_p set reset drain_ref vdd pmos_slvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ smaller than the pair, set and reset carry the drivers
Nreset_p reset set drain_inp vdd pmos_slvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ smaller than the pair, set and reset carry the drivers
Nset_n set reset vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, wider ones slowed the regeneration
Nreset_n reset set vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, wider ones slowed the regeneration

* RESET TO GROUND
Nclear_inp drain_inp ckb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ clears within the 62 ps low phase
Nclear_ref drain_ref ckb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ clears within the 62 ps low phase
Nclear_set set ckb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ clears within the 62 ps low phase
Nclear_reset reset ckb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ clears within the 62 ps low phase

* KICKBACK CANCELLATION
* ckb falls as the tail and drains rise, so these return the charge that the input
* gates take at the start of an evaluation. The reference is then back within 1 mV of
* its level at the next sampling edge although its decoupling capacitor is small.
Ccancel_ref ref ckb {0.1f*cap_scale}
Ccancel_inp inp ckb {0.1f*cap_scale}

* OUTPUT DRIVERS
* Reset pulls q down directly and set pulls it up through one inverter (qb the other way),
* so neither edge waits on a cross-coupled gate as it would in a NOR latch.
Nsetb_p setb set vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, keeps the load on set small
Nsetb_n setb set vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ skewed so setb falls early on a rising set
Nresetb_p resetb reset vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ minimum, keeps the load on reset small
Nresetb_n resetb reset vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ skewed so resetb falls early on a rising reset
Nq_up q setb vdd vdd pmos_slvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ drives the latch input and overrides the keeper
Nq_down q reset vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives the latch input and overrides the keeper
Nqb_up qb resetb vdd vdd pmos_slvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ mirror of the q driver
Nqb_down qb set vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ mirror of the q driver

* KEEPER
* Holds q through the reset phase, when set, reset and both drivers are off.
Nkeep_q_p q qb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak, loses to the drivers
Nkeep_q_n q qb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak, loses to the drivers
Nkeep_qb_p qb q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak, loses to the drivers
Nkeep_qb_n qb q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ weak, loses to the drivers

* WIRE LOADS
Cw_ckb ckb vss {0.15f*cap_scale*wire_scale}
Cw_tail tail vss {0.15f*cap_scale*wire_scale}
Cw_drain_inp drain_inp vss {0.15f*cap_scale*wire_scale}
Cw_drain_ref drain_ref vss {0.15f*cap_scale*wire_scale}
Cw_set set vss {0.15f*cap_scale*wire_scale}
Cw_reset reset vss {0.15f*cap_scale*wire_scale}
Cw_setb setb vss {0.15f*cap_scale*wire_scale}
Cw_resetb resetb vss {0.15f*cap_scale*wire_scale}

.ends slicer
