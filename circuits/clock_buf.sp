.subckt clock_buf in ckp ckn vdd vss

* The path devices are slvt. Their larger overdrive cuts the share of the slicer clock spacing
* that follows threshold mismatch, and shortens the clock path.

* INPUT
Nsplit_p split in vdd vdd pmos_slvt l=20n nfin=15 asej=1.093e-14 adej=1.093e-14 psej=8.1e-07 pdej=8.1e-07 $ sets the spacing from the slope of in, and more fins slow that slope for no gain
Nsplit_n split in vss vss nmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=6.48e-07 pdej=6.48e-07 $ three fins under the pmos, which centres the spacing over the corners

* TRUE BRANCH
* An always-on transmission gate takes the place of the inverter in the other branch, so both
* branches have two stages and track over the corners.
Npass_n split vdd true_mid vss nmos_slvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=4.86e-07 pdej=4.86e-07 $ matches the delay of complement_inv
Npass_p split vss true_mid vdd pmos_slvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=4.86e-07 pdej=4.86e-07 $ matches the delay of complement_inv
Ntrue_p ckp true_mid vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ wide so that mismatch moves ckp little, 6 ps edges into one slicer, the divider and 3 fF at tt
Ntrue_n ckp true_mid vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ same as true_p

* COMPLEMENT BRANCH
Ncomplement_inv_p complement_mid split vdd vdd pmos_slvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=4.86e-07 pdej=4.86e-07 $ same gate load on split as the pass gate
Ncomplement_inv_n complement_mid split vss vss nmos_slvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=4.86e-07 pdej=4.86e-07 $ same gate load on split as the pass gate
Ncomplement_p ckn complement_mid vdd vdd pmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ same as the true output
Ncomplement_n ckn complement_mid vss vss nmos_slvt l=20n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=1.296e-06 pdej=1.296e-06 $ same as the true output

* CROSSING KEEPERS
Nkeep_true_p ckp ckn vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ a quarter of the output, pulls the crossing to mid-swing without fighting it
Nkeep_true_n ckp ckn vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ a quarter of the output
Nkeep_complement_p ckn ckp vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ a quarter of the output
Nkeep_complement_n ckn ckp vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07 $ a quarter of the output

* WIRE LOADS
Cw_split split vss {0.15f*cap_scale*wire_scale}
Cw_true_mid true_mid vss {0.15f*cap_scale*wire_scale}
Cw_complement_mid complement_mid vss {0.15f*cap_scale*wire_scale}

.ends clock_buf
