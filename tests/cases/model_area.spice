* area test netlist: one cell used twice under a top cell
.subckt model_area_leaf A B VSS
xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 $ drawn 2 x 2 x (1 + 2 x 0.5) = 8 um2
xp A B VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 $ drawn 2 x (2 x 0.5 + 3 x 0.5) = 5 um2
xc A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 100 um2
cw A VSS 2f
.ends model_area_leaf
.subckt model_area_top IN OUT VSS
xleaf1 IN mid VSS model_area_leaf
xleaf2 mid OUT VSS model_area_leaf
xr IN OUT VSS sky130_fd_pr__res_high_po_0p35
+ l=10 $ 3.5 um2
.ends model_area_top
