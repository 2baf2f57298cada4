.subckt cml_buffer INP INN OUTP OUTN IBIAS VDD VSS

* tail mirror, 25 ua to 2.5 ma
* w/l 8 unit, low overdrive leaves room for the tail at 0.2 v
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 100 units
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=100 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_tail tail VSS 10f

* input pair
* lvt keeps the tail above 0.14 v at 0.9 v input common mode, about 27 ff on the tank a side
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads
* about 230 ohm, rc with 100 ff well under the 4 ghz period
xrp VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=2.6
xrn VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=2.6
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f

.ends cml_buffer
