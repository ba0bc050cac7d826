* Section values from python3 -m stolvo.channel, 20 pi sections of 0.1 mm each.

* SECTION PARTS

.subckt line_series in out
Rdc in s0 {0.9439*res_scale}
Rskin0 s0 s1 {0.08517*res_scale}
Lskin0 s0 s1 27.11p
Rskin1 s1 s2 {0.2786*res_scale}
Lskin1 s1 s2 17.74p
Rskin2 s2 s3 {1.01*res_scale}
Lskin2 s2 s3 12.86p
Rskin3 s3 s4 {3.108*res_scale}
Lskin3 s3 s4 7.915p
Lext s4 out 33.5p
.ends line_series

.subckt line_shunt n
Cground n 0 {4.432f*cap_scale}
Rdielectric n d {59.39k*res_scale}
Cdielectric d 0 {0.268f*cap_scale}
.ends line_shunt

.subckt line_section in out
Xin in line_shunt
Xseries in out line_series
Xout out line_shunt

* neighbours tied to ground
Cneighbours_in in 0 {2f*cap_scale}
Cneighbours_out out 0 {2f*cap_scale}
.ends line_section

.subckt bundle_section a_in v_in b_in a_out v_out b_out
Xa a_in a_out line_series
Xv v_in v_out line_series
Xb b_in b_out line_series
Xa_in a_in line_shunt
Xv_in v_in line_shunt
Xb_in b_in line_shunt
Xa_out a_out line_shunt
Xv_out v_out line_shunt
Xb_out b_out line_shunt

* coupling
Cav_in a_in v_in {1f*cap_scale}
Cvb_in v_in b_in {1f*cap_scale}
Cav_out a_out v_out {1f*cap_scale}
Cvb_out v_out b_out {1f*cap_scale}

* shields
Cshield_a_in a_in 0 {1f*cap_scale}
Cshield_b_in b_in 0 {1f*cap_scale}
Cshield_a_out a_out 0 {1f*cap_scale}
Cshield_b_out b_out 0 {1f*cap_scale}
.ends bundle_section

* LINES

.subckt line2mm in out
X1 in n1 line_section
X2 n1 n2 line_section
X3 n2 n3 line_section
X4 n3 n4 line_section
X5 n4 n5 line_section
X6 n5 n6 line_section
X7 n6 n7 line_section
X8 n7 n8 line_section
X9 n8 n9 line_section
X10 n9 n10 line_section
X11 n10 n11 line_section
X12 n11 n12 line_section
X13 n12 n13 line_section
X14 n13 n14 line_section
X15 n14 n15 line_section
X16 n15 n16 line_section
X17 n16 n17 line_section
X18 n17 n18 line_section
X19 n18 n19 line_section
X20 n19 out line_section
.ends line2mm

.subckt bundle2mm a_in v_in b_in a_out v_out b_out
X1 a_in v_in b_in a1 v1 b1 bundle_section
X2 a1 v1 b1 a2 v2 b2 bundle_section
X3 a2 v2 b2 a3 v3 b3 bundle_section
X4 a3 v3 b3 a4 v4 b4 bundle_section
X5 a4 v4 b4 a5 v5 b5 bundle_section
X6 a5 v5 b5 a6 v6 b6 bundle_section
X7 a6 v6 b6 a7 v7 b7 bundle_section
X8 a7 v7 b7 a8 v8 b8 bundle_section
X9 a8 v8 b8 a9 v9 b9 bundle_section
X10 a9 v9 b9 a10 v10 b10 bundle_section
X11 a10 v10 b10 a11 v11 b11 bundle_section
X12 a11 v11 b11 a12 v12 b12 bundle_section
X13 a12 v12 b12 a13 v13 b13 bundle_section
X14 a13 v13 b13 a14 v14 b14 bundle_section
X15 a14 v14 b14 a15 v15 b15 bundle_section
X16 a15 v15 b15 a16 v16 b16 bundle_section
X17 a16 v16 b16 a17 v17 b17 bundle_section
X18 a17 v17 b17 a18 v18 b18 bundle_section
X19 a18 v18 b18 a19 v19 b19 bundle_section
X20 a19 v19 b19 a_out v_out b_out bundle_section
.ends bundle2mm
