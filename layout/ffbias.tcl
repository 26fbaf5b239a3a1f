# Written by fescue-sizer (src/fescue_sizer/layout/ffbias.py from spec/ffbias.toml). Edit the generator, not this file.
drc off
snap internal
load ffbias -force

# Each device is drawn by the kit's generator, then placed with its origin at x y.
proc place {name generator x y orientation parameters} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    set definition [instance list celldef $name]
    if {$definition eq ""} {error "the generator drew no $name"}
    select cell $name
    delete
    box 0 0 0 0
    getcell $definition $orientation child 0 0 parent $x $y
    identify $name
}

# DEVICES
place DN1 sky130_fd_pr__nfet_01v8 438 1245 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 0 gbc 1 topc 0 botc 1}
place M2_1 sky130_fd_pr__nfet_01v8 878 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M2_2 sky130_fd_pr__nfet_01v8 1318 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M2_3 sky130_fd_pr__nfet_01v8 1758 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M2_4 sky130_fd_pr__nfet_01v8 2198 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M1 sky130_fd_pr__nfet_01v8 2638 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M2_5 sky130_fd_pr__nfet_01v8 3078 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M2_6 sky130_fd_pr__nfet_01v8 3518 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M2_7 sky130_fd_pr__nfet_01v8 3958 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M2_8 sky130_fd_pr__nfet_01v8 4398 1307 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place DN2 sky130_fd_pr__nfet_01v8 4838 1245 0 {w 5 l 1 nf 1 guard 0 glc 0 grc 0 gtc 0 gbc 1 topc 0 botc 1}
place MS1 sky130_fd_pr__nfet_01v8 5304 1607 0 {w 2 l 0.5 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place MS3 sky130_fd_pr__nfet_01v8 5870 1757 0 {w 0.5 l 2 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place MS2 sky130_fd_pr__pfet_01v8 2338 2840 0 {w 1 l 20 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place DP1 sky130_fd_pr__pfet_01v8_lvt 1604 3642 0 {w 4 l 2 nf 1 guard 0 glc 0 grc 0 gtc 0 gbc 1 topc 0 botc 1}
place M5_1 sky130_fd_pr__pfet_01v8_lvt 2244 3714 0 {w 4 l 2 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M3 sky130_fd_pr__pfet_01v8_lvt 2884 3714 0 {w 4 l 2 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M4 sky130_fd_pr__pfet_01v8_lvt 3524 3714 0 {w 4 l 2 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place M5_2 sky130_fd_pr__pfet_01v8_lvt 4164 3714 0 {w 4 l 2 nf 1 guard 0 glc 0 grc 0 gtc 1 gbc 0 topc 1 botc 0}
place DP2 sky130_fd_pr__pfet_01v8_lvt 4804 3642 0 {w 4 l 2 nf 1 guard 0 glc 0 grc 0 gtc 0 gbc 1 topc 0 botc 1}
place R1 sky130_fd_pr__res_high_po_0p69 2706 389 90 {l 19.5 guard 0}

# GUARD RINGS
box 0 0 6408 120; paint psubdiff
box 0 2014 6408 2134; paint psubdiff
box 0 120 120 2014; paint psubdiff
box 6288 120 6408 2014; paint psubdiff
box 27 27 6381 93; paint locali
box 27 2041 6381 2107; paint locali
box 27 60 93 2074; paint locali
box 6315 60 6381 2074; paint locali
box 27 27 6381 93; paint metal1
box 27 2041 6381 2107; paint metal1
box 27 60 93 2074; paint metal1
box 6315 60 6381 2074; paint metal1
box 160 43 6248 77; paint psubdiffcont
box 160 2057 6248 2091; paint psubdiffcont
box 43 160 77 1974; paint psubdiffcont
box 6331 160 6365 1974; paint psubdiffcont
box 160 43 6248 77; paint viali
box 160 2057 6248 2091; paint viali
box 43 160 77 1974; paint viali
box 6331 160 6365 1974; paint viali
box -80 2334 6488 4525; paint nwell
box 0 2414 6408 2534; paint nsubdiff
box 0 4325 6408 4445; paint nsubdiff
box 0 2534 120 4325; paint nsubdiff
box 6288 2534 6408 4325; paint nsubdiff
box 27 2441 6381 2507; paint locali
box 27 4352 6381 4418; paint locali
box 27 2474 93 4385; paint locali
box 6315 2474 6381 4385; paint locali
box 27 2441 6381 2507; paint metal1
box 27 4352 6381 4418; paint metal1
box 27 2474 93 4385; paint metal1
box 6315 2474 6381 4385; paint metal1
box 160 2457 6248 2491; paint nsubdiffcont
box 160 4368 6248 4402; paint nsubdiffcont
box 43 2574 77 4285; paint nsubdiffcont
box 6331 2574 6365 4285; paint nsubdiffcont
box 160 2457 6248 2491; paint viali
box 160 4368 6248 4402; paint viali
box 43 2574 77 4285; paint viali
box 6331 2574 6365 4285; paint viali

# NMOS ROW
box 782 1808 5350 1854; paint metal1
box 286 776 332 1776; paint metal1
box 273 1360 345 1412; paint metal1
box 283 1350 335 1422; paint metal2
box 283 1360 335 1412; paint via1
box 544 776 590 1776; paint metal1
box 531 1360 603 1412; paint metal1
box 541 1350 593 1422; paint metal2
box 541 1360 593 1412; paint via1
box 286 698 590 776; paint metal1
box 726 776 772 1776; paint metal1
box 713 1220 785 1272; paint metal1
box 723 1210 775 1282; paint metal2
box 723 1220 775 1272; paint via1
box 984 776 1030 1776; paint metal1
box 971 1500 1043 1552; paint metal1
box 981 1490 1033 1562; paint metal2
box 981 1500 1033 1552; paint via1
box 1166 776 1212 1776; paint metal1
box 1153 1220 1225 1272; paint metal1
box 1163 1210 1215 1282; paint metal2
box 1163 1220 1215 1272; paint via1
box 1424 776 1470 1776; paint metal1
box 1411 1500 1483 1552; paint metal1
box 1421 1490 1473 1562; paint metal2
box 1421 1500 1473 1552; paint via1
box 1606 776 1652 1776; paint metal1
box 1593 1220 1665 1272; paint metal1
box 1603 1210 1655 1282; paint metal2
box 1603 1220 1655 1272; paint via1
box 1864 776 1910 1776; paint metal1
box 1851 1500 1923 1552; paint metal1
box 1861 1490 1913 1562; paint metal2
box 1861 1500 1913 1552; paint via1
box 2046 776 2092 1776; paint metal1
box 2033 1220 2105 1272; paint metal1
box 2043 1210 2095 1282; paint metal2
box 2043 1220 2095 1272; paint via1
box 2304 776 2350 1776; paint metal1
box 2291 1500 2363 1552; paint metal1
box 2301 1490 2353 1562; paint metal2
box 2301 1500 2353 1552; paint via1
box 2486 776 2532 1776; paint metal1
box 2473 1360 2545 1412; paint metal1
box 2483 1350 2535 1422; paint metal2
box 2483 1360 2535 1412; paint via1
box 2744 776 2790 1854; paint metal1
box 2731 1640 2803 1692; paint metal1
box 2741 1630 2793 1702; paint metal2
box 2741 1640 2793 1692; paint via1
box 2926 776 2972 1776; paint metal1
box 2913 1220 2985 1272; paint metal1
box 2923 1210 2975 1282; paint metal2
box 2923 1220 2975 1272; paint via1
box 3184 776 3230 1776; paint metal1
box 3171 1500 3243 1552; paint metal1
box 3181 1490 3233 1562; paint metal2
box 3181 1500 3233 1552; paint via1
box 3366 776 3412 1776; paint metal1
box 3353 1220 3425 1272; paint metal1
box 3363 1210 3415 1282; paint metal2
box 3363 1220 3415 1272; paint via1
box 3624 776 3670 1776; paint metal1
box 3611 1500 3683 1552; paint metal1
box 3621 1490 3673 1562; paint metal2
box 3621 1500 3673 1552; paint via1
box 3806 776 3852 1776; paint metal1
box 3793 1220 3865 1272; paint metal1
box 3803 1210 3855 1282; paint metal2
box 3803 1220 3855 1272; paint via1
box 4064 776 4110 1776; paint metal1
box 4051 1500 4123 1552; paint metal1
box 4061 1490 4113 1562; paint metal2
box 4061 1500 4113 1552; paint via1
box 4246 776 4292 1776; paint metal1
box 4233 1220 4305 1272; paint metal1
box 4243 1210 4295 1282; paint metal2
box 4243 1220 4295 1272; paint via1
box 4504 776 4550 1776; paint metal1
box 4491 1500 4563 1552; paint metal1
box 4501 1490 4553 1562; paint metal2
box 4501 1500 4553 1552; paint via1
box 4686 776 4732 1776; paint metal1
box 4673 1360 4745 1412; paint metal1
box 4683 1350 4735 1422; paint metal2
box 4683 1360 4735 1412; paint via1
box 4944 776 4990 1776; paint metal1
box 4931 1360 5003 1412; paint metal1
box 4941 1350 4993 1422; paint metal2
box 4941 1360 4993 1412; paint via1
box 4686 698 4990 776; paint metal1
box 5202 1360 5248 1776; paint metal1
box 5189 1360 5261 1412; paint metal1
box 5199 1350 5251 1422; paint metal2
box 5199 1360 5251 1412; paint via1
box 5360 1080 5406 1776; paint metal1
box 5347 1080 5419 1132; paint metal1
box 5357 1070 5409 1142; paint metal2
box 5357 1080 5409 1132; paint via1
box 5618 1640 5664 1776; paint metal1
box 5605 1640 5677 1692; paint metal1
box 5615 1630 5667 1702; paint metal2
box 5615 1640 5667 1692; paint via1
box 6076 1500 6122 1776; paint metal1
box 6063 1500 6135 1552; paint metal1
box 6073 1490 6125 1562; paint metal2
box 6073 1500 6125 1552; paint via1
box 5834 1805 5906 1857; paint metal1
box 5844 1795 5896 1867; paint metal2
box 5844 1805 5896 1857; paint via1
box 7180 1628 7236 1704; paint metal2
box 7170 1633 7246 1699; paint metal3
box 7180 1638 7236 1694; paint via2
box 2717 1626 7258 1706; paint metal2
box 6980 1488 7036 1564; paint metal2
box 6970 1493 7046 1559; paint metal3
box 6980 1498 7036 1554; paint via2
box 957 1486 7058 1566; paint metal2
box 24 1360 96 1412; paint metal1
box 34 1350 86 1422; paint metal2
box 34 1360 86 1412; paint via1
box 6312 1360 6384 1412; paint metal1
box 6322 1350 6374 1422; paint metal2
box 6322 1360 6374 1412; paint via1
box 10 1346 6398 1426; paint metal2
box 6580 1208 6636 1284; paint metal2
box 6570 1213 6646 1279; paint metal3
box 6580 1218 6636 1274; paint via2
box 699 1206 6658 1286; paint metal2
box 6780 1068 6836 1144; paint metal2
box 6770 1073 6846 1139; paint metal3
box 6780 1078 6836 1134; paint via2
box 5333 1066 6858 1146; paint metal2
box 6780 1793 6836 1869; paint metal2
box 6770 1798 6846 1864; paint metal3
box 6780 1803 6836 1859; paint via2
box 5820 1791 6858 1871; paint metal2

# STARTUP ROW
box 286 2628 332 2904; paint metal1
box 273 2628 345 2680; paint metal1
box 283 2618 335 2690; paint metal2
box 283 2628 335 2680; paint via1
box 4344 2704 4390 2904; paint metal1
box 4331 2768 4403 2820; paint metal1
box 4341 2758 4393 2830; paint metal2
box 4341 2768 4393 2820; paint via1
box 2302 2942 2374 2994; paint metal1
box 2312 2932 2364 3004; paint metal2
box 2312 2942 2364 2994; paint via1
box 6780 2756 6836 2832; paint metal2
box 6770 2761 6846 2827; paint metal3
box 6780 2766 6836 2822; paint via2
box 4317 2754 6858 2834; paint metal2
box 24 2628 96 2680; paint metal1
box 34 2618 86 2690; paint metal2
box 34 2628 86 2680; paint via1
box 6312 2628 6384 2680; paint metal1
box 6322 2618 6374 2690; paint metal2
box 6322 2628 6374 2680; paint via1
box 10 2614 6398 2694; paint metal2
box 7180 2930 7236 3006; paint metal2
box 7170 2935 7246 3001; paint metal3
box 7180 2940 7236 2996; paint via2
box 2288 2928 7258 3008; paint metal2

# PMOS ROW
box 2048 4119 4360 4165; paint metal1
box 1352 3278 1398 4078; paint metal1
box 1339 3522 1411 3574; paint metal1
box 1349 3512 1401 3584; paint metal2
box 1349 3522 1401 3574; paint via1
box 1810 3278 1856 4078; paint metal1
box 1797 3522 1869 3574; paint metal1
box 1807 3512 1859 3584; paint metal2
box 1807 3522 1859 3574; paint via1
box 1352 3191 1856 3278; paint metal1
box 1992 3278 2038 4078; paint metal1
box 1979 3522 2051 3574; paint metal1
box 1989 3512 2041 3584; paint metal2
box 1989 3522 2041 3574; paint via1
box 2450 3278 2496 4078; paint metal1
box 2437 3662 2509 3714; paint metal1
box 2447 3652 2499 3724; paint metal2
box 2447 3662 2499 3714; paint via1
box 2632 3278 2678 4078; paint metal1
box 2619 3522 2691 3574; paint metal1
box 2629 3512 2681 3584; paint metal2
box 2629 3522 2681 3574; paint via1
box 3090 3278 3136 4078; paint metal1
box 3077 3802 3149 3854; paint metal1
box 3087 3792 3139 3864; paint metal2
box 3087 3802 3139 3854; paint via1
box 3272 3278 3318 4078; paint metal1
box 3259 3522 3331 3574; paint metal1
box 3269 3512 3321 3584; paint metal2
box 3269 3522 3321 3574; paint via1
box 3730 3278 3776 4165; paint metal1
box 3717 3942 3789 3994; paint metal1
box 3727 3932 3779 4004; paint metal2
box 3727 3942 3779 3994; paint via1
box 3912 3278 3958 4078; paint metal1
box 3899 3522 3971 3574; paint metal1
box 3909 3512 3961 3584; paint metal2
box 3909 3522 3961 3574; paint via1
box 4370 3278 4416 4078; paint metal1
box 4357 3662 4429 3714; paint metal1
box 4367 3652 4419 3724; paint metal2
box 4367 3662 4419 3714; paint via1
box 4552 3278 4598 4078; paint metal1
box 4539 3522 4611 3574; paint metal1
box 4549 3512 4601 3584; paint metal2
box 4549 3522 4601 3574; paint via1
box 5010 3278 5056 4078; paint metal1
box 4997 3522 5069 3574; paint metal1
box 5007 3512 5059 3584; paint metal2
box 5007 3522 5059 3574; paint via1
box 4552 3191 5056 3278; paint metal1
box 6980 3930 7036 4006; paint metal2
box 6970 3935 7046 4001; paint metal3
box 6980 3940 7036 3996; paint via2
box 3703 3928 7058 4008; paint metal2
box 7180 3790 7236 3866; paint metal2
box 7170 3795 7246 3861; paint metal3
box 7180 3800 7236 3856; paint via2
box 3063 3788 7258 3868; paint metal2
box 2423 3648 7498 3728; paint metal2
box 7398 3648 7498 3728; label IBIAS c metal2
port make 3
box 24 3522 96 3574; paint metal1
box 34 3512 86 3584; paint metal2
box 34 3522 86 3574; paint via1
box 6312 3522 6384 3574; paint metal1
box 6322 3512 6374 3584; paint metal2
box 6322 3522 6374 3574; paint via1
box 10 3508 6398 3588; paint metal2

# RESISTOR
box 60 330 446 448; paint metal1
box 4820 363 4892 415; paint metal1
box 4830 353 4882 425; paint metal2
box 4830 363 4882 415; paint via1
box 4806 349 6658 429; paint metal2
box 6580 351 6636 427; paint metal2
box 6570 356 6646 422; paint metal3
box 6580 361 6636 417; paint via2

# RISERS
box 6568 329 6648 1306; paint metal3
box 6568 329 6648 1306; label rtop c metal3
box 6768 1046 6848 2854; paint metal3
box 6768 1046 6848 2854; label kick c metal3
box 6968 1466 7048 4028; paint metal3
box 6968 1466 7048 4028; label pbias c metal3
box 7168 1606 7248 3888; paint metal3
box 7168 1606 7248 3888; label nbias c metal3

# PORTS
box 400 4365 600 4405; label VDD c metal1
port make 1
box 400 40 600 80; label VSS c metal1
port make 2

# WRITE
select top cell
box values 0 0 0 0
save ffbias
gds write ffbias.gds
quit -noprompt
