* area test netlist: a cell that is never defined
.subckt model_area_open A VSS
xmissing A VSS model_area_nowhere
.ends model_area_open
