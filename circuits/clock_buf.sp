.subckt clock_buf in ckp ckn vdd vss

* INPUT
Nsplit_p split in vdd vdd pmos_lvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=2.7e-07 pdej=2.7e-07 $ one fin above the nmos, so ckn rises one UI after ckp at every corner
Nsplit_n split in vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07 $ drives both branches, about 2 fF

* TRUE BRANCH
* An always-on transmission gate takes the place of the inverter in the other branch, so both
* branches have two stages and track over the corners.
Npass_n split vdd true_mid vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ matches the delay of complement_inv at tt
Npass_p split vss true_mid vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ matches the delay of complement_inv at tt
Ntrue_p ckp true_mid vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ one slicer, the divider and 3 fF of wire in about 8 ps
Ntrue_n ckp true_mid vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ one slicer, the divider and 3 fF of wire in about 8 ps

* COMPLEMENT BRANCH
Ncomplement_inv_p complement_mid split vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ same gate load on split as the pass gate
Ncomplement_inv_n complement_mid split vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ same gate load on split as the pass gate
Ncomplement_p ckn complement_mid vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ same as the true output
Ncomplement_n ckn complement_mid vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07 $ same as the true output

* CROSSING KEEPERS
Nkeep_true_p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ a quarter of the output, pulls the crossing to mid-swing without fighting it
Nkeep_true_n ckp ckn vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ a quarter of the output
Nkeep_complement_p ckn ckp vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ a quarter of the output
Nkeep_complement_n ckn ckp vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ a quarter of the output

* WIRE LOADS
Cw_split split vss {0.15f*cap_scale*wire_scale}
Cw_true_mid true_mid vss {0.15f*cap_scale*wire_scale}
Cw_complement_mid complement_mid vss {0.15f*cap_scale*wire_scale}

.ends clock_buf
