.subckt mux4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 out vdd vss

* RETIMING LATCH 0, OPEN WHILE CK180 HIGH
Nretime0_in_up retime0_in_p s0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime0_in_pck retime0_node ck0 retime0_in_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime0_in_nck retime0_node ck180 retime0_in_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime0_in_down retime0_in_n s0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime0_out_p retimed0 retime0_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime0_out_n retimed0 retime0_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime0_fb_up retime0_fb_p retimed0 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime0_fb_pck retime0_node ck180 retime0_fb_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime0_fb_nck retime0_node ck0 retime0_fb_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime0_fb_down retime0_fb_n retimed0 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* RETIMING LATCH 1, OPEN WHILE CK270 HIGH
Nretime1_in_up retime1_in_p s1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime1_in_pck retime1_node ck90 retime1_in_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime1_in_nck retime1_node ck270 retime1_in_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime1_in_down retime1_in_n s1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime1_out_p retimed1 retime1_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime1_out_n retimed1 retime1_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime1_fb_up retime1_fb_p retimed1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime1_fb_pck retime1_node ck270 retime1_fb_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime1_fb_nck retime1_node ck90 retime1_fb_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime1_fb_down retime1_fb_n retimed1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* RETIMING LATCH 2, OPEN WHILE CK0 HIGH
Nretime2_in_up retime2_in_p s2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime2_in_pck retime2_node ck180 retime2_in_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime2_in_nck retime2_node ck0 retime2_in_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime2_in_down retime2_in_n s2 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime2_out_p retimed2 retime2_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime2_out_n retimed2 retime2_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime2_fb_up retime2_fb_p retimed2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime2_fb_pck retime2_node ck0 retime2_fb_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime2_fb_nck retime2_node ck180 retime2_fb_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime2_fb_down retime2_fb_n retimed2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* RETIMING LATCH 3, OPEN WHILE CK90 HIGH
Nretime3_in_up retime3_in_p s3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime3_in_pck retime3_node ck270 retime3_in_p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime3_in_nck retime3_node ck90 retime3_in_n vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime3_in_down retime3_in_n s3 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ two fins, the stream may arrive 30 ps before the closing edge at ss
Nretime3_out_p retimed3 retime3_node vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime3_out_n retimed3 retime3_node vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ drives six fins of branch gate
Nretime3_fb_up retime3_fb_p retimed3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime3_fb_pck retime3_node ck90 retime3_fb_p vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime3_fb_nck retime3_node ck270 retime3_fb_n vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin
Nretime3_fb_down retime3_fb_n retimed3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=5.4e-08 pdej=5.4e-08 $ keeper only, one fin

* WINDOW 0, CK0 AND CK270 HIGH
Nwindow0_nor_up window0_nor_mid ck180 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow0_nor_p window0 ck90 window0_nor_mid vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow0_nor_n1 window0 ck180 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow0_nor_n2 window0 ck90 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow0_nand_p1 window0_bar ck0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow0_nand_p2 window0_bar ck270 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow0_nand_n1 window0_bar ck0 window0_nand_mid vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow0_nand_n2 window0_nand_mid ck270 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate

* WINDOW 1, CK90 AND CK0 HIGH
Nwindow1_nor_up window1_nor_mid ck270 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow1_nor_p window1 ck180 window1_nor_mid vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow1_nor_n1 window1 ck270 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow1_nor_n2 window1 ck180 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow1_nand_p1 window1_bar ck90 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow1_nand_p2 window1_bar ck0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow1_nand_n1 window1_bar ck90 window1_nand_mid vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow1_nand_n2 window1_nand_mid ck0 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate

* WINDOW 2, CK180 AND CK90 HIGH
Nwindow2_nor_up window2_nor_mid ck0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow2_nor_p window2 ck270 window2_nor_mid vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow2_nor_n1 window2 ck0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow2_nor_n2 window2 ck270 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow2_nand_p1 window2_bar ck180 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow2_nand_p2 window2_bar ck90 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow2_nand_n1 window2_bar ck180 window2_nand_mid vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow2_nand_n2 window2_nand_mid ck90 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate

* WINDOW 3, CK270 AND CK180 HIGH
Nwindow3_nor_up window3_nor_mid ck90 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow3_nor_p window3 ck0 window3_nor_mid vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow3_nor_n1 window3 ck90 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow3_nor_n2 window3 ck0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow3_nand_p1 window3_bar ck270 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow3_nand_p2 window3_bar ck180 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 $ ends the window a little ahead of the next one opening
Nwindow3_nand_n1 window3_bar ck270 window3_nand_mid vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate
Nwindow3_nand_n2 window3_nand_mid ck180 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ two in series drive three fins of branch gate

* BRANCH 0
Nbranch0_up branch0_p retimed0 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch0_p_window merge window0_bar branch0_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch0_n_window merge window0 branch0_n vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch0_down branch0_n retimed0 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss

* BRANCH 1
Nbranch1_up branch1_p retimed1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch1_p_window merge window1_bar branch1_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch1_n_window merge window1 branch1_n vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch1_down branch1_n retimed1 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss

* BRANCH 2
Nbranch2_up branch2_p retimed2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch2_p_window merge window2_bar branch2_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch2_n_window merge window2 branch2_n vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch2_down branch2_n retimed2 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss

* BRANCH 3
Nbranch3_up branch3_p retimed3 vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch3_p_window merge window3_bar branch3_p vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch3_n_window merge window3 branch3_n vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss
Nbranch3_down branch3_n retimed3 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ three fins, two in series swing the merge node within a UI at ss

* OUTPUT
Nout_p out merge vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the first data delay stage of the TX top and its wire in under 10 ps
Nout_n out merge vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.62e-07 pdej=1.62e-07 $ the first data delay stage of the TX top and its wire in under 10 ps

* WIRE LOADS
Cw_retime0_in_p retime0_in_p vss {0.15f*cap_scale*wire_scale}
Cw_retime0_node retime0_node vss {0.15f*cap_scale*wire_scale}
Cw_retime0_in_n retime0_in_n vss {0.15f*cap_scale*wire_scale}
Cw_retimed0 retimed0 vss {0.15f*cap_scale*wire_scale}
Cw_retime0_fb_p retime0_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_retime0_fb_n retime0_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_retime1_in_p retime1_in_p vss {0.15f*cap_scale*wire_scale}
Cw_retime1_node retime1_node vss {0.15f*cap_scale*wire_scale}
Cw_retime1_in_n retime1_in_n vss {0.15f*cap_scale*wire_scale}
Cw_retimed1 retimed1 vss {0.15f*cap_scale*wire_scale}
Cw_retime1_fb_p retime1_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_retime1_fb_n retime1_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_retime2_in_p retime2_in_p vss {0.15f*cap_scale*wire_scale}
Cw_retime2_node retime2_node vss {0.15f*cap_scale*wire_scale}
Cw_retime2_in_n retime2_in_n vss {0.15f*cap_scale*wire_scale}
Cw_retimed2 retimed2 vss {0.15f*cap_scale*wire_scale}
Cw_retime2_fb_p retime2_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_retime2_fb_n retime2_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_retime3_in_p retime3_in_p vss {0.15f*cap_scale*wire_scale}
Cw_retime3_node retime3_node vss {0.15f*cap_scale*wire_scale}
Cw_retime3_in_n retime3_in_n vss {0.15f*cap_scale*wire_scale}
Cw_retimed3 retimed3 vss {0.15f*cap_scale*wire_scale}
Cw_retime3_fb_p retime3_fb_p vss {0.15f*cap_scale*wire_scale}
Cw_retime3_fb_n retime3_fb_n vss {0.15f*cap_scale*wire_scale}
Cw_window0_nor_mid window0_nor_mid vss {0.15f*cap_scale*wire_scale}
Cw_window0 window0 vss {0.15f*cap_scale*wire_scale}
Cw_window0_bar window0_bar vss {0.15f*cap_scale*wire_scale}
Cw_window0_nand_mid window0_nand_mid vss {0.15f*cap_scale*wire_scale}
Cw_window1_nor_mid window1_nor_mid vss {0.15f*cap_scale*wire_scale}
Cw_window1 window1 vss {0.15f*cap_scale*wire_scale}
Cw_window1_bar window1_bar vss {0.15f*cap_scale*wire_scale}
Cw_window1_nand_mid window1_nand_mid vss {0.15f*cap_scale*wire_scale}
Cw_window2_nor_mid window2_nor_mid vss {0.15f*cap_scale*wire_scale}
Cw_window2 window2 vss {0.15f*cap_scale*wire_scale}
Cw_window2_bar window2_bar vss {0.15f*cap_scale*wire_scale}
Cw_window2_nand_mid window2_nand_mid vss {0.15f*cap_scale*wire_scale}
Cw_window3_nor_mid window3_nor_mid vss {0.15f*cap_scale*wire_scale}
Cw_window3 window3 vss {0.15f*cap_scale*wire_scale}
Cw_window3_bar window3_bar vss {0.15f*cap_scale*wire_scale}
Cw_window3_nand_mid window3_nand_mid vss {0.15f*cap_scale*wire_scale}
Cw_branch0_p branch0_p vss {0.15f*cap_scale*wire_scale}
Cw_merge merge vss {0.15f*cap_scale*wire_scale}
Cw_branch0_n branch0_n vss {0.15f*cap_scale*wire_scale}
Cw_branch1_p branch1_p vss {0.15f*cap_scale*wire_scale}
Cw_branch1_n branch1_n vss {0.15f*cap_scale*wire_scale}
Cw_branch2_p branch2_p vss {0.15f*cap_scale*wire_scale}
Cw_branch2_n branch2_n vss {0.15f*cap_scale*wire_scale}
Cw_branch3_p branch3_p vss {0.15f*cap_scale*wire_scale}
Cw_branch3_n branch3_n vss {0.15f*cap_scale*wire_scale}

.ends mux4to1
