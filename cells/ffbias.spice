* ffbias: written by fescue-sizer (src/fescue_sizer/cells/ffbias.py) from spec/ffbias.toml
.subckt ffbias VDD VSS IBIAS
XM1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_1 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_2 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_3 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_4 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_5 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_6 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_7 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XM2_8 pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=5 l=1
XR1 rtop VSS VSS sky130_fd_pr__res_high_po_0p69 l=19.5
XM3 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XM4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XM5_1 IBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XM5_2 IBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XMS1 kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMS2 kick nbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20
XMS3 pbias kick nbias VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
.ends ffbias
