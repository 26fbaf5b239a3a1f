* ffota: written by fescue-sizer (src/fescue_sizer/size/ffota.py from spec/ffota.toml and build/hand/ffota.json). Edit the generator or the spec, not this file.
.subckt ffota VDD VSS INP INN OUTP OUTN VOCM IBIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.81 l=1 nf=1 ad=2.265 as=2.265 pd=16.2 ps=16.2
XMR prail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.81 l=1 nf=1 ad=2.265 as=2.265 pd=16.2 ps=16.2
XMPR prail prail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.47 l=1 nf=2 ad=6.806 as=6.806 pd=48.1 ps=48.1
XMPS nsink prail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.47 l=1 nf=2 ad=6.806 as=6.806 pd=48.1 ps=48.1
XMS nsink nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_1 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_2 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_3 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_4 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_5 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_6 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_7 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_8 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_9 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM0_10 tail nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM1P_1 x1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=28.34 l=0.5 nf=3 ad=8.217 as=8.217 pd=58.41 ps=58.41
XM1P_2 x1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=28.34 l=0.5 nf=3 ad=8.217 as=8.217 pd=58.41 ps=58.41
XM1N_1 x1n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=28.34 l=0.5 nf=3 ad=8.217 as=8.217 pd=58.41 ps=58.41
XM1N_2 x1n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=28.34 l=0.5 nf=3 ad=8.217 as=8.217 pd=58.41 ps=58.41
XM3P_1 x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3P_2 x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3P_3 x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3P_4 x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3P_5 x1p cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3N_1 x1n cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3N_2 x1n cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3N_3 x1n cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3N_4 x1n cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XM3N_5 x1n cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XMD cmfb1 cmfb1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.4 l=1 nf=2 ad=6.786 as=6.786 pd=47.96 ps=47.96
XMNR vref nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XM5R vref vref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=31.21 l=1 nf=3 ad=9.052 as=9.052 pd=64.17 ps=64.17
XMCA sense_a nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XMCB sense_b nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XMSA1 VDD x1p sense_a VSS sky130_fd_pr__nfet_01v8_lvt w=9.885 l=1 nf=1 ad=2.867 as=2.867 pd=20.35 ps=20.35
XMSA2 cmfb1 vref sense_a VSS sky130_fd_pr__nfet_01v8_lvt w=9.885 l=1 nf=1 ad=2.867 as=2.867 pd=20.35 ps=20.35
XMSB1 VDD x1n sense_b VSS sky130_fd_pr__nfet_01v8_lvt w=9.885 l=1 nf=1 ad=2.867 as=2.867 pd=20.35 ps=20.35
XMSB2 cmfb1 vref sense_b VSS sky130_fd_pr__nfet_01v8_lvt w=9.885 l=1 nf=1 ad=2.867 as=2.867 pd=20.35 ps=20.35
XM5P_1 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_2 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_3 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_4 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_5 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_6 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_7 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_8 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_9 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_10 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5P_11 OUTP x1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_1 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_2 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_3 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_4 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_5 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_6 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_7 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_8 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_9 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_10 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM5N_11 OUTN x1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48.78 l=1 nf=5 ad=14.14 as=14.14 pd=100.5 ps=100.5
XM7P_1 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_2 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_3 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_4 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_5 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_6 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_7 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_8 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_9 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_10 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7P_11 OUTP gffp VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_1 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_2 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_3 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_4 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_5 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_6 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_7 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_8 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_9 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_10 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XM7N_11 OUTN gffn VSS VSS sky130_fd_pr__nfet_01v8 w=24.18 l=0.18 nf=2 ad=7.012 as=7.012 pd=49.52 ps=49.52
XMT2_1 tail2 prail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.47 l=1 nf=2 ad=6.806 as=6.806 pd=48.1 ps=48.1
XMT2_2 tail2 prail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.47 l=1 nf=2 ad=6.806 as=6.806 pd=48.1 ps=48.1
XMQA drive ocm tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=75.6 l=0.5 nf=8 ad=21.92 as=21.92 pd=155.8 ps=155.8
XMQB vbff VOCM tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=75.6 l=0.5 nf=8 ad=21.92 as=21.92 pd=155.8 ps=155.8
XMDA drive drive VSS VSS sky130_fd_pr__nfet_01v8 w=15.48 l=0.18 nf=2 ad=4.489 as=4.489 pd=32.12 ps=32.12
XMDB vbff vbff VSS VSS sky130_fd_pr__nfet_01v8 w=15.48 l=0.18 nf=2 ad=4.489 as=4.489 pd=32.12 ps=32.12
XMSK dead nsink VSS VSS sky130_fd_pr__nfet_01v8 w=24.86 l=1 nf=2 ad=7.209 as=7.209 pd=50.88 ps=50.88
XMSS dead ocm VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSUP x1p dead VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSUN x1n dead VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCXP_1 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_2 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_3 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_4 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_5 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_6 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_7 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_8 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_9 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_10 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_11 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_12 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_13 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_14 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_15 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_16 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_17 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_18 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_19 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_20 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_21 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_22 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_23 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_24 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_25 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXP_26 x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXPT x1p VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=9.285
XCXN_1 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_2 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_3 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_4 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_5 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_6 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_7 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_8 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_9 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_10 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_11 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_12 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_13 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_14 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_15 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_16 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_17 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_18 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_19 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_20 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_21 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_22 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_23 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_24 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_25 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXN_26 x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCXNT x1n VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=9.285
XCCP_1 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_2 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_3 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_4 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_5 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_6 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_7 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_8 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP_9 gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCPT gffp INN sky130_fd_pr__cap_mim_m3_1 w=10 l=7.02
XCCN_1 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_2 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_3 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_4 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_5 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_6 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_7 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_8 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN_9 gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCNT gffn INP sky130_fd_pr__cap_mim_m3_1 w=10 l=7.02
XCZP gffp OUTN sky130_fd_pr__cap_mim_m3_1 w=4.28 l=4.28
XCZN gffn OUTP sky130_fd_pr__cap_mim_m3_1 w=4.28 l=4.28
XRCP_1 gffp rcp_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRCP_2 rcp_1 rcp_2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRCP_3 rcp_2 rcp_3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRCP_4 rcp_3 vbff VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRCN_1 gffn rcn_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRCN_2 rcn_1 rcn_2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRCN_3 rcn_2 rcn_3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRCN_4 rcn_3 vbff VSS sky130_fd_pr__res_xhigh_po_2p85 l=31.23
XRSP_1 OUTP rsp_1 VSS sky130_fd_pr__res_high_po_0p69 l=34.27
XRSP_2 rsp_1 rsp_2 VSS sky130_fd_pr__res_high_po_0p69 l=34.27
XRSP_3 rsp_2 ocm VSS sky130_fd_pr__res_high_po_0p69 l=34.27
XRSN_1 OUTN rsn_1 VSS sky130_fd_pr__res_high_po_0p69 l=34.27
XRSN_2 rsn_1 rsn_2 VSS sky130_fd_pr__res_high_po_0p69 l=34.27
XRSN_3 rsn_2 ocm VSS sky130_fd_pr__res_high_po_0p69 l=34.27
.ends ffota
