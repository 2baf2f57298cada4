.subckt coil_pi P N VSS
* series loss sets q = coil_q at 4 ghz
lcoil P mid 1.6n
rloss mid N {2*3.14159265*4e9*1.6e-9/coil_q}
* oxide and substrate under each end
cox_p P sub_p 20f
rsub_p sub_p VSS 100
cox_n N sub_n 20f
rsub_n sub_n VSS 100
.ends coil_pi
