* area test netlist: a width that is not a plain number
.subckt model_area_garbled A VSS
xn A A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends model_area_garbled
