# ffota, the OTA

## Design

ffota is a fully differential two-stage OTA compensated by a Gm feedforward branch, after the
article "Design of a two-stage op amp with Gm feedforward compensation". The main path runs
through Gm1, the internal node (Ro1, Co1), Gm2 and the output node (RL, CL). The feedforward
path runs from the input through the high-pass Cc, Rc into Gmc, which drives the output. The
internal node is the dominant pole, Rc Cc = Ro1 Co1 cancels the feedforward pole with the first
zero, and the second zero wz2 = Gm1 Gm2 / (Gmc Co1) cancels the output pole (the article,
sections 3 and 4.3).

`fescue-sizer size ffota` turns the hand figures into the transistor netlist
`cells/ffota.spice`. At this step every row of the OTA holds on the schematic at the five corners
and three temperatures with the margins set aside below for extraction, and the block has run at
the crossings. `fescue-sizer layout ffota` draws the layout from the same sizing (see "Layout"),
and every OTA row stands on `signoff/pending` until its extracted run.

## The schematic

Each side has the main path M1, x1, M5 and the feedforward path Cc, gff, M7, as in the
architecture. The p side is drawn below; the n side mirrors it. Cc of each side comes from the
opposite input, and CZ of each side from the opposite output.

```
 VDD ─┬──────────┬────────────┬───────────────┬──────────────┐
    M3P (cmfb1) CXP to x1p  M5P (x1p)        MD diode       M5R diode
      │          │            │               │ cmfb1         │ vref
 INP─M1P── x1p ──┴──── gate   OUTP ── RSP ── ocm              MNR to VSS
      │ tail                  │
     M0 (10 units)          M7P (gffp)
                              │
 INN ── CCP ── gffp ── RCP ── vbff
 OUTN ── CZP ──┘
```

| Net | What sets it |
|---|---|
| IBIAS | MB, the NMOS diode that sinks the bias cell's current (about 0.72 V at 20 uA) |
| prail, nsink | MR copies IBIAS into the PMOS diode MPR, MPS copies that into MS, a long NMOS diode at gm/ID 18 whose copies keep their VDSAT under 0.1 V |
| tail | M0, ten units of MS, under the input pair |
| x1p, x1n | CMFB1 holds their common mode on vref |
| vref | M5R, one unit of M5 carrying one unit of current, so M5 carries its unit count |
| cmfb1 | MD, one unit of M3, fed by the reference sides of the two CMFB1 sense pairs |
| ocm | the mean of the outputs through RSP and RSN |
| vbff | MDB, one unit of M7, fed by the VOCM side of the CMFB2 pair; Rc carries it to gff with no DC current |
| gffp, gffn | Cc from the opposite input, CZ from the opposite output, Rc to vbff |

- CMFB1 has two NMOS sense pairs, MSA1 and MSA2 on x1p, MSB1 and MSB2 on x1n, each against vref.
  When x1 rises the reference sides carry less, MD's gate rises and M3 gives less current, so x1
  falls. At balance MD carries one unit and M3, five units of MD, carries half the tail.
- CMFB2 is a PMOS pair (MQA on ocm, MQB on VOCM) loaded by MDA and MDB, two units of M7. When the
  outputs rise MQB carries more, vbff rises, M7 sinks more and the outputs fall. Its gain from ocm
  to vbff is near one, so the loop crosses below the output pole. The Rc pole sits inside this
  loop, which is why the gain is kept low.
- M5 and M7 share one branch. CMFB1 fixes M5's current through x1 = vref, and CMFB2 moves vbff
  until M7 sinks the same current at VOCM.
- Every device is repeated as units of one finger width or more, with no `m=`. Each carries ad,
  as, pd and ps of its fingers, drawn as the table sweeps draw one finger (0.29 um of diffusion).
  Cx and Cc are 10 by 10 um cap_mim_m3_1 units with one trimmed unit, and CZ is one square unit.
  Rc is four res_xhigh_po_2p85 segments a side, the narrowest width of the kit whose two sides
  match within 0.4 % (see "Matching Rc"). The sense resistors are res_high_po_0p69. Both come in
  segments of at most 40 um sized from the combined model's resistance (ngspice, a short and a
  long segment of each width, tt 27 C).
- CZP and CZN neutralise M7's gate-drain capacitance, each 0.75 of it (see "The gain at 10 MHz"
  below).

## Why the plan's devices changed

- M7 runs at gm/ID 20, L = 0.18 um, not gm/ID 10, L = 0.3 um. The CMFB2 loads are units of M7 at
  one unit of current, and every finger must stay in the device tables' width bin of 7 um and
  more. At gm/ID 10 a 20 uA unit needs 1.3 um. Near weak inversion Gmc follows current rather
  than W, so the closure loop moves the branch current, not M7's gm/ID.
- With M7 at gm/ID 20 the branch carries 332 uA a side at tt 27 C rather than 400 uA, and M5 at
  the same current gives Gm2 of 3.4 mS rather than the plan's 1.4 mS. The lower first-stage resistance
  of the lvt pair at L = 0.5 um (about 30 kOhm, against the plan's 79 kOhm) is made up by Gm2 RL.
- M5 is L = 1 um. At L = 0.5 um its low output resistance gave M5 44 % more current than its
  reference M5R at tt 27 C, because M5R's drain sits 0.3 V above M5's.
- M3 is pfet_01v8_lvt at L = 1 um and gm/ID 10. At gm/ID 8 it kept only 29 mV past VDSAT at
  fs 125 C, where x1 sits highest.
- The CMFB2 pair runs at gm/ID 15, which lowers its VSG and gives the tail MT2 room at sf -40 C
  (7 mV past VDSAT at gm/ID 12).
- The input pair runs at gm/ID 18 for Gm1 of 1.8 mS at the same 100 uA, 54 um wide against the
  plan's 27.8 um. At gm/ID 15 and Gm1 1.5 mS the offset sigma over 30 samples at tt was 2.39 mV,
  over the 2 mV row; with twice the gate area it is 1.66 to 1.78 mV. The larger Gm1 also lifted
  the lowest DC gain from 49.3 to 50.7 dB and the noise at 1 MHz from 9.4 to 8.1 nV/rtHz, and
  its gate adds about 80 fF to CL_eff.
- Cc is 2 pF, not 1 pF. Cc drives M7's gate through a divider with the gate's own capacitance,
  and at 1 pF the divider passed 0.72 of the feedforward, so the branch had to carry 28 % more
  current for fu. At 2 pF it passes 0.87. On the same spec otherwise, the closure loop gave Gmc
  8.3 mS at 1 pF and 6.5 mS at 2 pF, and over the 15 points (`signoff sim signoff/ffota.toml
  loop op --schematic --at temp=-40,27,125`) the worst supply current fell from 1.75 to 1.49 mA,
  with the gain at 10 MHz 30.6 and 30.8 dB and the unity-gain frequency 400 and 399 MHz. The five
  extra 10 um MIM units of each side cost about 1000 um2 in all.
- The CMFB2 sense resistors are res_high_po, not res_xhigh_po. res_xhigh_po's voltage term
  (`sqrt(1 + (bq2 |V| Efac)^2)`) turns the resistance negative past about 120 V across a 16 um
  segment, and in a wild Newton step at the sense node ocm it overflowed. ngspice prints that as
  an error, which voids a run. 31 of the 34 such errors over the trial runs below were in the
  sense resistors. res_high_po is a plain resistor with a coefficient that ngspice applies, and
  only the ratio of the two resistors matters for the common mode. Rc stays res_xhigh_po, as the
  specification asks.

## Sizing and the closure loop

`fescue-sizer size ffota` reads spec/ffota.toml, build/hand/ffota.json and the device tables.

- Every current is a count of 20 uA units, copied from IBIAS. The input pair takes Gm1 at gm/ID
  18, the branch Gmc at M7's gm/ID, rounded to whole units.
- Each device's W is its unit current over id/W at its gm/ID, L, VDS and VSB at tt 27 C. W is
  split into fingers near 10 um, and a finger outside the tables' bin stops the command.
- The closure loop of the article's section 7.2, step 8, then runs five passes. Each writes the
  netlist, simulates the operating point at tt 27 C with ffbias, reads gm, gds and the
  capacitances of M1, M3, M5, M7 and the CMFB1 sense device, and works Ro1, RL, Co1 (M5's gate
  with its Miller part, the drains on x1 and the sense gate, plus Cx) and CL_eff (1 pF, the route,
  the output drains, the opposite input's gate, Cc in series with M7's gate, and CZ, whose far
  end moves against the output by the divider).
- Cc reaches M7's gate through the divider Cc / (Cc + Cgg7 + CZ). The loop counts it in Gmc, so
  the feedforward transconductance from the input is Gmc times the divider in both fu and the
  zero condition, and Rc puts Rc (Cc + Cgg7 + CZ) on Ro1 Co1.
- Between passes the branch current moves Gmc onto 2 pi fu CL_eff over the worst-over-typical
  ratio and the divider, by a secant through the last two passes. Gmc from fu grows with the
  branch too, since M7's drain and gate load the output and its gate the divider, so the plain
  ratio crept up on the answer and had not settled in four passes. Cx puts wz2 on wpL for that
  Gmc, Rc keeps the first cancellation, and CZ follows M7's simulated gate-drain capacitance.
  M5 and M7 units change their current together, so each stays at its reference's density.
- When the last pass still moves fz2 or fpL by more than 2 %, or Gmc from the zero condition and
  Gmc from fu differ by more than 2 %, the command stops and writes no netlist.
- The loop also predicts the gain at 10 MHz: A0 / |1 + j f / fpo| for the cancelled response,
  over 1 + Gmc RL (Cgd7 - CZ) / (Cc + Cgg7 + CZ) for the gate-drain feedback that CZ leaves.
- build/size/ffota.json holds every device's W, L, fingers, units, gm/ID and current with the
  tables' gm, gds and Cgg, the simulated figures of the probed devices, the predicted and
  simulated Ro1, Co1, RL, CL_eff and pole and zero table, and each pass.

The last pass of `fescue-sizer size ffota` on the committed spec (the run behind the committed
netlist, five passes, 35 s on one core):

| Figure | Tables, at the nominal unit current | Simulated, tt 27 C |
|---|---|---|
| M1 gm, current | 1.80 mS, 100 uA | 1.90 mS, 106 uA |
| M5 gm, current | 2.89 mS, 265 uA | 3.36 mS, 328 uA |
| M7 gm, current | 5.28 mS, 265 uA | 6.46 mS, 330 uA |
| M7 gate-drain, CZ | 51.3 fF, 38.5 fF | 51.3 fF, 38.5 fF |
| Ro1, RL | 26.6 kOhm, 4.90 kOhm | 26.1 kOhm, 4.17 kOhm |
| Co1 (Cx 6.80 pF), CL_eff | 8.58 pF, 1.83 pF | 8.67 pF, 1.84 pF |
| Cc divider | 0.868 | 0.867 |
| A0 | 679 V/V | 692 V/V (56.8 dB) |
| fpo, fc, fz1 | 697, 704, 704 kHz | 704, 703, 703 kHz |
| fpL, fz2 | 17.7 MHz, 21.0 MHz | 20.8 MHz, 20.9 MHz |
| fu from Gmc, the divider and CL_eff | 398 MHz | 486 MHz |
| Gain at 10 MHz | 32.3 dB | 32.5 dB |

- The tables predict each device's gm at its current within a few percent. The mirrors carry
  6 % to 24 % more than their nominal units: long channels still leave VDS differences between
  each diode and its copies, and x1 settles a few millivolts under vref. The loop absorbs this
  by moving the branch scale, now 1.21.
- The loop bench at tt 27 C gives 56.8 dB, 491 MHz and 32.5 dB at 10 MHz in the sim run of the
  tables below, against the loop's 56.8 dB, 486 MHz and 32.5 dB. Before the loop counted the
  divider it predicted 487 MHz where the bench gave 423 MHz.
- The closure loop's operating point starts the outputs, ocm, vbff and gff near the answer, as the
  benches do. From all nodes at 0 V, Newton found the dead state (outputs at VDD, M7 off) in the
  second pass once Rc had four segments a side, and the loop stopped on its dead-state check.
- The hand estimates in spec/ffota.toml come from the closure run before Rc was widened: the Co1
  parasitic (1.89 pF, 1.87 pF in this run) and the worst-over-typical Gmc (0.76 at ss 125 C, M7's
  gm at its unit current over the device tables' corners and temperatures, the same in this run).
  hand prints each with its source. They only start the loop, which works Cx and the branch from
  the simulated devices.

## Matching Rc

Cc, Rc and M7 form a single-ended path on each side, and 1 MHz lies just above the Rc Cc corner
at 0.70 MHz, so a difference between the two sides' Rc turns input common mode into differential
output (design review, R25). With Rc 1 % longer on one side the review found 66.9 dB of CMRR at
tt 27 C, against 66.6 dB for Cc 1 % larger, 86.7 dB for M7P 1 % wider and 75.4 dB for 2 fF more
from OUTP to gffp.

`size` therefore draws Rc at the narrowest res_xhigh_po width of the kit whose two sides match
within `size.rc_pair_sigma_pct` of spec/ffota.toml, 0.4 %. A 2.5-sigma draw at 0.4 % is the 1 %
above, which keeps the 66 dB that the CMRR row holds on the schematic for extraction.

- The kit's own terms give the sigma. `fescue_sizer.lut.resistors.Spread` reads the
  subcircuit's parameters from the combined models and evaluates each once with AGAUSS at its
  mean and once with every local draw one sigma up and MC_MM_SWITCH at 1. For res_xhigh_po the
  body draws 4.64 % over the root of w l and the head 6.3 % over the root of w, and both heads of
  a segment take one draw.
- The segments of a side are drawn apart, so a side's sigma falls as the root of the segment
  count, and the difference of two sides is the root of two above one side.
- The MIM's carea draws 0.47 % over the root of its area, with each side grown by 0.15 um, and
  each unit of an array draws alone.
- build/size/ffota.json keeps it all under `matching`, and `size` prints it.

From `fescue-sizer size ffota` (the run behind the committed netlist), at Rc = 98.2 kOhm:

| Width | Segments a side | Length | Sigma between the sides |
|---|---|---|---|
| 0.35 um | 1 | 13.35 um | 3.03 % |
| 0.69 um | 1 | 31.13 um | 1.41 % |
| 1.41 um | 2 | 33.21 um | 0.68 % |
| 2.85 um | 4 | 34.23 um | 0.33 %, drawn |
| 5.73 um | 7 | 39.71 um | 0.16 % |

The CMRR in the last column is what a 2.5-sigma draw of that pair alone would leave, scaled from
R25's one-sided cases. For CZ it takes R25's 2 fF from OUTP to gffp as the measure of a
difference between an output and gff.

| Pair | Sigma between the sides | CMRR left by a 2.5-sigma draw alone |
|---|---|---|
| Rc, four 2p85 segments | 0.33 % | 68.5 dB |
| Cc, nine units and a trimmed unit | 0.021 % | 92 dB |
| CZ, one square unit of 38.5 fF | 0.15 %, 0.058 fF | 98 dB |
| Cx, 33 units | 0.011 % | not run |

The CMRR bench (see "Mismatch and step benches") ran over three draws at each Rc, on the
schematic with the ffbias schematic (`signoff sim signoff/ffota.toml cmrr psrr --samples 30
--schematic`, with `--seed 7` and `--seed 11` for the other two):

| Rc a side | Sigma between the sides | Least CMRR, signoff's draw | Seed 7 | Seed 11 |
|---|---|---|---|---|
| one 0p69 segment of 31.225 um, the 1a55fef netlist | 1.41 % | 54.27 dB, 4 samples under 60 dB | 57.66 dB, 3 under | 56.48 dB, 5 under |
| two 1p41 segments of 33.31 um, the 15194a7 netlist at a target of 0.75 % | 0.68 % | 63.26 dB | 64.09 dB | 61.00 dB |
| four 2p85 segments of 34.23 um, committed | 0.33 % | 70.59 dB | 70.05 dB | 69.49 dB |

- Two 1p41 segments a side, about four times the area, met the row but left 1 to 4 dB of the
  6 dB that the schematic holds for extraction, so the target went to 0.4 %.
- Each side's four segments are 390 um2 of body, 18 times the single 0p69 segment. The kit's
  poly-to-substrate capacitance, 0.106 fF/um2, adds about 43 fF along each side of Rc, which the
  schematic's model carries. Against the 1p41 netlist the worst unity-gain frequency fell from
  398 to 394 MHz and the gain at 10 MHz moved by under 0.02 dB.
- The layout interleaves the Rc segments of the two sides ABBA, a common-centroid pair. Cc and CZ
  are mirrored stacks so far (see "Layout").

## Start-up

In unity feedback the OTA has a second rest state, with both outputs at VSS and both x1 nodes at
VDD. The input pair then sees VSS on its gates, M5 and M7 are off, and neither CMFB loop can act
(second review, case 1). A transient from that state at the five corners and three temperatures
stayed there for 20 us at 10 of the 15 points before the start-up device was added.

| Device | Nets (d g s) | Size | Role |
|---|---|---|---|
| MSS | dead ocm VDD | pfet_01v8, 4/1 | senses the output common mode |
| MSK | dead nsink VSS | one sink unit | holds dead at VSS |
| MSUP, MSUN | x1p, x1n dead VSS | nfet_01v8, 1/1 | pull x1 down |

- While ocm is low, MSS (about 1 V of threshold) lifts dead against the 20 uA of MSK, and MSUP and
  MSUN pull x1 down. M5 then lifts the outputs, the inputs follow in unity feedback and both
  CMFB loops take over.
- Once ocm passes about VDD - |VT|, MSS turns off and MSK pulls dead to VSS. At VOCM = 0.9 V MSS
  still leaks 1.4 uA at ff 125 C, which MSK sinks in triode with dead at 3.4 mV, so MSUP and MSUN
  stay off. That leakage is part of the supply current.
- The start-up devices load x1 with two 1/1 um drains and ocm with one gate, a few femtofarads
  against Co1's 8.7 pF, so they move no small-signal row by a measurable amount. They are drawn
  to the spec's W and L rather than from the tables, and the margins bench skips them.

`benches/ffota/startup.sp` runs two copies of ffbias and ffota in unity feedback in one
transient. The first starts from the 1 us supply ramp, with VOCM following the supply. The second
has its supplies up and is held at t = 0 by `.ic` (no `uic`, design review R14) with both outputs
at VSS and both x1 nodes at VDD. Each start prints its own t_start_us, the time until both
outputs stay within 1 % of the first copy's outputs at full supply (a dc sweep of one point), and
a start that never settles prints the run's 29 us, over the 20 us limit (R13). The bench prints
x1p and OUTP of the second copy at t = 0.

The startup runs of `fescue-sizer sim ffota --corners tt,ss,ff,sf,fs --mc 30 --seed 7` on the
committed netlist, with the ffbias schematic:

| Start | Slowest | Where | Every point |
|---|---|---|---|
| From the supply ramp | 3.38 us | fs -40 C | 15 of 15 start |
| From the dead state | 3.35 us | ss -40 C | 15 of 15 start, x1p 1.8 V and OUTP 0 V at t = 0 |

At tt 27 C and ff 27 C the outputs are within 1 % before the ramp ends, and the bench prints 0.

## Operating point and margins

The op bench runs with ffbias at the five corners and three temperatures. After extraction the
worst supply current into the OTA's VDD (the bias cell's own supply is apart) is 1.76 mA at ff
125 C, against the 3 mA row (see "Every row after extraction"). On the schematic of the same size
record, `signoff sim signoff/ffota.toml op --schematic --corner tt,ss,ff,sf,fs --at
temp=-40,27,125` at 959d4a5 reads from 0.89 mA at ss -40 C to 1.76 mA at ff 125 C, and IBIAS
from 14.9 to 28.5 uA.

The op bench prints idd_ma only while IBIAS lies between 5 and 60 uA and the output common mode
is within 0.2 V of VOCM (design review, R17). Otherwise it prints 999 and says why, so a dead
operating point cannot meet the maximum.

The margins bench (`signoff sim signoff/ffota.toml margins --schematic --at temp=-40,27,125`,
schematic only, no row) runs `fescue_sizer.benches.margins`. It reads every transistor of ffota
from the netlist that signoff hands it, prints vds and vdsat of each from the operating point and
reports the least |vds| - |vdsat| with its device. Every device keeps at least 61 mV, least at
sf -40 C on the CMFB2 tail MT2, 109 mV at ss -40 C (MT2) and 172 mV at ff 125 C (M3P), in the sim
run of the start-up table above.

## Hand figures

`fescue-sizer hand spec/ffota.toml` takes the targets and estimates in `spec/ffota.toml` and
works in this order.

- CL_eff is the 1 pF load plus the output's own capacitance, the opposite input's Cgg at its
  worst corner, the Cc branch and the input route (design review, finding R1).
- The opposite input's Cgg comes from the device tables. The nfet_01v8_lvt input device gets
  its W from its gm/ID of 18 at L = 0.5 um, tt 27 C and 100 uA (Gm1 / 18). Its Cgg is then read
  at the same 100 uA at five corners and three temperatures, at VDS 0.7 V and VSB 0.45 V, and the
  largest is taken.
- Gmc comes from fu at the worst corner, Gmc = 2 pi fu CL_eff, divided by the worst-over-typical
  ratio to give the typical Gmc.
- wpL = 1/(RL CL_eff) from the target RL, then wpo from A0 = Gmc RL wpL / wpo.
- Co1 comes from the zero condition wz2 = wpL. Cx is what Co1 needs beyond the parasitic
  estimate, drawn to a 10 fF step.
- Ro1 = 1/(wpo Co1) and Rc = Ro1 Co1 / Cc.
- Gmc from the zero condition is worked again from the drawn Co1 and printed beside Gmc from fu.
  The command stops when they differ by more than 2 % (finding R7).

The figures of spec/ffota.toml, from `fescue-sizer hand spec/ffota.toml` at this step:

| Figure | Value |
|---|---|
| Gm1, Gm2 | 1.8 mS, 2.4 mS |
| Gmc from fu, from the zero condition | 4.46 mS, 4.45 mS |
| Ro1, Co1, Cx | 32.4 kOhm, 6.36 pF, 4.47 pF |
| Input device, its largest Cgg | W 54.2 um, L 0.5 um, 157 fF at ff -40 C |
| RL, CL_eff | 4.5 kOhm, 1.46 pF |
| Rc, Cc | 103 kOhm, 2 pF |
| A0 | 630 V/V, 56.0 dB |

| Pole or zero | Frequency |
|---|---|
| fpo | 772 kHz |
| fpL | 24.3 MHz |
| fc | 772 kHz |
| fz1 | 772 kHz |
| fz2 | 24.3 MHz |
| fu (typical) | 487 MHz |

- The supply current is 0.85 mA at the typical IBIAS and 1.21 mA at the worst, scaled by the
  IBIAS ratio of 1.43 measured on ffbias (finding R2). The row allows 3 mA. hand works the
  article's ideal Gmc, which has no gate; the closure loop counts the Cc divider and CZ and ends
  at 6.5 mS, so the schematic draws 1.21 mA at tt 27 C and 1.76 mA at ff 125 C (see "Operating
  point and margins").
- Rc is a res_xhigh_po, whose temperature coefficient ngspice does not apply (finding R3). hand
  reads the declared coefficient from the kit's model card (tc1 -2.47e-3 /K, tc2 2.7e-6 /K2,
  tnom 25 C) through `fescue_sizer.lut.resistors`. With it, Rc Cc is 1.17 Ro1 Co1 at -40 C and
  0.78 Ro1 Co1 at 125 C. The article's section 6.5 finds 0.4 to 2.5 times Ro1 Co1 costs or gains
  a dB or two and a few degrees. The crossing runs below measure what the spread costs here.

The Co1 parasitic and the worst-over-typical Gmc are estimates that the sizing step reads back
from the sized devices, each with its source in the spec file.

The first cut of the plan took the input device at about 100/0.5 and its Cgg at 0.25 pF, which
gave CL_eff 1.55 pF. Co1 does not depend on CL_eff, because Gmc and wpL scale against each other
in the zero condition.

## The article's case

`fescue-sizer hand --example` runs the article's section 5: Gm1 6.25 mS, Gm2 21 mS, Co1 0.5 pF,
CL 1 pF, fpo 100 MHz and fpL 666 MHz. It prints Gmc 62.8 mS from fu and 62.7 mS from the zero
condition, Ro1 3.18 kOhm (the article rounds to 3.2 kOhm), RL 239 Ohm and A0 of 99.8 V/V.

## How the equations are proved

| Proof | Test | What it shows |
|---|---|---|
| Algebra | `tests/test_hand.py`, sympy | The transfer function solved from the nodal equations of the small-signal model equals the article's. Under Rc Cc = Ro1 Co1 its numerator has the roots 1/(Ro1 Co1) and Gm1 Gm2 / (Gmc Co1). With wz2 = wpL it reduces to A0 / (1 + s/wpo) with A0 = Gmc RL wpL / wpo. |
| Simulation | `tests/test_hand.py`, ngspice .pz | A macromodel of ideal G, R and C elements built from the hand figures has every pole and zero within 2 % of the hand table, for the article's case and for spec/ffota.toml. |
| Rc opened | `test_rc_open_keeps_fu_and_phase_so_lvs_must_catch_it` | With Rc open the feedforward still passes through Cc, so fu and the phase at fu stay put (finding R8). The "Rc opened" fault is therefore left to LVS. |
| CL for Co1 | the `cl_for_co1` fault in `signoff/ffota.toml` | A patch that puts CL in place of Co1 in the zero condition gives 31.4 mS from the zero condition against 62.8 mS from fu on the article's case, and the article-case test fails. |

## Small-signal benches

Every bench instantiates ffbias for IBIAS (design review, R12) and loads each output with the
specification's 1 pF.

| Bench | Set-up | Figures |
|---|---|---|
| loop | unity feedback, a Tian probe in each feedback path driven in opposite phase, both CMFB loops closed | dc_gain_db at 100 Hz, gain_10meg_db, ugf_mhz, pm_deg wrapped into -180 to 180 degrees |
| noise | unity feedback, one noiseless source in both feedback paths in opposite phase, and a Norton noise source across each side's Rc | vn_1meg_nv, vn_10k_nv, referred to the differential input, and the same without Rc's noise |
| pz | open loop, the inputs driven in opposite phase about vicm | the poles below 10 GHz in Hz, no row |
| cmloop | a command bench that cuts each CMFB control net at its driver, in unity feedback and driven at vicm | one pm_deg a loop and set-up |

- The loop bench combines a voltage and a current injection after Middlebrook, T = (Tv Ti - 1) /
  (Tv + Ti + 2), multiplied out so that an ideal driver or load divides by nothing. Driving both
  paths in opposite phase excites the differential loop alone.
- The loop bench wraps the phase margin into -180 to 180 degrees. cph unwraps the phase from
  10 Hz, so a loop whose phase climbs past zero before fu printed margins past 180 degrees: with
  150 fF of extra CZ the bench printed 444.9 degrees (design review, R27).
- ngspice turns the body of res_xhigh_po into a behavioural source without thermal noise (design
  review, R26). A lone 0p69 segment of 31.225 um gives 1.75 nV/rtHz at 1 kHz against 40.4 from
  4kTR. The noise bench therefore puts a resistor and a VCCS of minus its conductance across each
  side of Rc, from gff to vbff. Together they add 4kT/Rc of current noise at the run's
  temperature and no conductance. After the operating point a probe current at 2 Hz, where Cc is
  tens of GOhm, measures each Rc, and the pair is set to it. The segments' heads are plain
  resistors that ngspice already makes noisy, so they count twice, about 0.2 % of Rc's noise
  power.
- cmloop finds the control net and all its pieces, moves every terminal of the devices whose drain
  or source sits on it (the driver) to a new node, and checks the counts of driver and load
  terminals against the schematic's (design review, R11). For cmfb1 the driver is MD and the
  reference sides of the sense pairs, the loads the ten M3 gates. For vbff the driver is MDB and
  MQB, the loads the two Rc ends.
- The schematic gives each unit one line with its nf, while the extracted netlist has one device
  per finger. cmloop therefore counts the schematic in the netlist's form (design review, R19).
  When no transistor in the netlist's cell carries nf above 1, each schematic terminal counts once
  for each finger of its device. When one does, each schematic terminal counts once. Each line of
  the netlist counts once in both forms. Neither count reads m=, so a line with m=2 counts as one
  device, and the schematic writes each unit as a line of its own. On the schematic cmfb1 has 4
  driver and 10 load terminals device by device and 6 and 20 finger by finger. vbff has 3 and 2
  against 12 and 2.
- We take the form from the netlist rather than accept whichever count matches, since that would
  pass a split netlist that had lost fingers. A subcircuit instance on a control net stops
  cmloop, which counts the devices of a flat cell only.
- The noise bench runs in unity feedback because the open-loop operating point failed to
  converge at ss -40 C, where the res_xhigh_po model's voltage term overflowed in a Newton step.
  An open-loop run at tt 27 C gave 7.31 and 25.93 nV/rtHz against 7.30 and 25.95 in unity
  feedback.
- ngspice's .pz stops at its iteration limit at some points and leaves poles near 1 kHz that no
  AC run shows: at 2 of the 15 points of the sim run below (tt 27 C and fs 27 C), with 24 and 31
  poles in the right half plane. At 3 more (tt -40 C, sf -40 C and sf 27 C) it prints 1 to 7
  right-half-plane poles beside a lowest pole in place. At the other 10 the lowest pole lies
  between 529 and 751 kHz. Which points fail moves from netlist to netlist: on the 1a55fef
  netlist they were tt 125 C, ss -40 C, ff -40 C, ff 125 C and fs 27 C. Its zero search leaves
  its decade seeds behind at every point, so the bench prints no zeros. The datasheet's pole table
  cannot take the failing points from .pz as it stands.

Each bench was first run on macromodels of ideal elements whose answer is worked by hand in the
tests: a single-pole, a two-pole and a current-output amplifier for loop (the last fails when
the current injection's sign is flipped), and a pole in the right half plane whose unwrapped
margin is 270 degrees and whose wrapped margin is -90. For noise, two input resistors of known
4kTR, a noiseless Rc of 10 and 40 kOhm whose 4kTR only the bench's addition can carry, and kit
res_xhigh_po segments (one 0p69, and four 2p85 in series), each within 5 % of 4kTR. Then two
poles and a zero for pz, and two common-mode loops of unequal margin, in both orders, for cmloop.

`fescue-sizer sim ffota --corners tt,ss,ff,sf,fs --mc 30 --seed 7 -j 8` on the committed netlist
(225 runs on the schematic with the ffbias schematic, 89 s on eight cores) gives, from
build/sim/ffota/summary.md:

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| DC gain | at least 50 dB | 50.98 dB | fs 125 C | 56.86 dB |
| Gain at 10 MHz | at least 28 dB | 30.79 dB | ss 125 C | 33.40 dB |
| Unity-gain frequency | at least 300 MHz | 393 MHz | ss 125 C | 619 MHz |
| Phase margin | at least 55 degrees | 89.3 degrees | sf 125 C | 90.0 degrees |
| Noise at 1 MHz, with Rc's noise | at most 15 nV/rtHz | 8.47 nV/rtHz | ss 125 C | 5.25 nV/rtHz |
| Noise at 10 kHz, with Rc's noise | at most 60 nV/rtHz | 20.8 nV/rtHz | sf 125 C | 14.4 nV/rtHz |
| CMFB phase margin, each loop | at least 45 degrees | 57.2 degrees | ff 27 C, CMFB1 | |
| Supply current | at most 3 mA | 1.48 mA | ff 125 C | 0.75 mA |
| Start from the ramp or the dead state | at most 20 us | 3.48 us | ss -40 C | 0.13 us |
| Offset sigma, 30 samples at tt, seed 7 | at most 2 mV | 1.47 mV | | |
| CMRR at 1 MHz, open loop, every sample | at least 60 dB | 70.1 dB | | mean 80.8 dB |
| PSRR at 1 MHz, the worse supply, every sample | at least 50 dB | 79.1 dB | | mean 90.3 dB |

- The DC gain is least at fs 125 C, where x1 sits highest (1.43 V) and M3 keeps the least room.
- The gain at 10 MHz and the unity-gain frequency are least at ss 125 C, where M7's gm at its
  current is lowest.
- The phase margin sits near 90 degrees at every point: with both cancellations in place the loop
  falls at 20 dB a decade through fu.

At tt 27 C the loop bench gives 56.8 dB, 32.5 dB at 10 MHz, 491 MHz and 89.5 degrees. The pz
bench failed there in this run. On the 1a55fef netlist it found poles at tt 27 C of 608 kHz,
711 kHz, 3.7 MHz, 16.6 MHz, 20.3 MHz and near 29 MHz. fpo and the Rc pole (702 and 700 kHz in
the closure loop) fall near the pair at 608 and 711 kHz, and fpL (20.9 MHz) near 20.3 MHz. In
this run at tt 125 C it finds 615 kHz, 784 kHz, 4.5 MHz, 15.7 MHz and near 30 MHz. No zero is
printed, so the doublets cannot be paired from this bench, and the pole near 4 MHz is not
explained yet.

## The gain at 10 MHz

Before this step the gain at 10 MHz missed its row at 3 of the 15 points, 27.3 dB at worst at
ss 125 C. With both cancellations the loop gain is A0 / (1 + s/wpo), so 10 MHz should see about
fu / 10 MHz, some 33 dB at tt 27 C. An open-loop AC run of that netlist at tt 27 C (a scratch
deck, not a bench of the project) gave 29.0 dB, while x1 carried exactly the Gm1 / (w Co1) that
the main path asks. The loss was in the output stage.

- gff is a high-impedance node: above the Rc Cc corner only Cc and the gate's capacitance hold
  it. M7's gate-drain capacitance, about 40 fF then, feeds the output back into gff, and M7 turns
  that into a current against the output. The output stage then sees RL / (1 + Gmc RL Cgd7 /
  (Cc + Cgg7)), which cut the gain at 10 MHz by about 4 dB. This is the Miller effect of the
  textbook chapter "Frequency response and bandwidth", section 6.2.1, acting on the output
  rather than the input.
- In the same scratch deck, ideal capacitors from each output to the opposite gff of 0, 20, 40
  and 60 fF gave 29.0, 31.2, 34.0 and 37.6 dB at 10 MHz. At 40 fF the feedback is cancelled and
  the gain is the 34 dB that the cancelled response asks.
- The mend is neutralisation: CZP from OUTN to gffp and CZN from OUTP to gffn, MIM units sized
  by the closure loop to 0.75 of M7's simulated gate-drain capacitance. For the differential
  signal the opposite output moves against the own output, so CZ takes back the charge that
  Cgd7 puts on gff. For the common mode both add, and the local feedback doubles, which damps
  rather than drives the CMFB2 loop (57.2 degrees of CMFB margin at worst).
- We stop at 0.75 because the MIM spreads from 0.85 to 1.17 of nominal over the cap corners while
  Cgd7 moves by 4 %, so CZ stays under Cgd7 at every corner. Over-neutralising would not
  oscillate before CZ - Cgd7 reached (Cc + Cgg7) / (Gmc RL), about 50 fF, but it peaks the gain.
- On the 1 pF Cc design with the branch of the new closure loop, CZ at 0, 0.5, 0.75 and 1.0 of
  Cgd7 (hand-edited copies, `signoff sim signoff/ffota.toml loop --schematic --at
  temp=-40,27,125`) gave 25.8, 28.8, 30.6 and 32.5 dB at worst and 456, 416, 400 and 383 MHz. CZ
  loads each output with about twice its value, hence the unity-gain frequency it costs.
- The closure loop predicts 32.5 dB at tt 27 C from its own figures (above), and the loop bench
  gives 32.5 dB.

## Starting the operating point

Direct Newton from all nodes at 0 V failed at 67 of 105 deck runs of the 15 points, and ngspice
fell back to gmin stepping. With res_xhigh_po sense resistors that fallback sometimes passed
through steps where the resistor's voltage term overflowed, and ngspice printed an error that
voids the run: 4 of 105 runs with the extracted ffbias (loop at ff -40 C, noise, step and swing
at ff 125 C), and 20 to 29 of 375 mismatch and loop runs when gmin stepping was forced first.

- Every bench but the start-up bench starts the outputs and ocm at VOCM and vbff and both gff
  nodes at 0.65 V with a `.nodeset`. With it, 0 of 360 runs printed an error over the 15 points and
  30 samples, on the schematic and with the extracted ffbias, and 12 of 180 needed gmin stepping.
- The start-up bench cannot start near the answer, since it looks for the dead state, and it
  still printed the error once (its second copy at fs 125 C). The sense resistors moved to
  res_high_po for that (see above). In `signoff run signoff/ffota.toml` afterwards no run printed
  an error. signoff notes that the start-up bench's reference operating point at fs 27 C
  converged only by ngspice's transient fallback; that run's reference outputs read 0.910 V and
  1.06 mA, as the op bench does there.
- A transient operating point for every bench (`optran`) was tried and dropped: after 20 us the
  supply current at ff 125 C read 1.53 mA against 1.49 mA, as the extracted bias cell had not
  settled, and the start-up bench's dead state was lost.

## Margins for extraction

We close each row on the schematic with room for what the layout adds. The margins are set
before the closing, row by row.

| Row | Limit | Held on the schematic | What extraction adds |
|---|---|---|---|
| DC gain | at least 50 dB | 50.5 dB | wire resistance in sources and drains, ohms against kilohms |
| Gain at 10 MHz | at least 28 dB | 29 dB | routing on x1 (Co1 is 8.7 pF, so 100 fF moves 0.1 dB), on the outputs and gff, and gate-drain coupling between the routes of OUTP and gffp that CZ does not cancel |
| Unity-gain frequency | at least 300 MHz | 330 MHz | 100 fF on each output is 5 % of CL_eff, and routing on gff lowers the Cc divider |
| Phase margin | at least 55 degrees | 65 degrees | poles of the routing above fu |
| Noise at 1 MHz | at most 15 nV/rtHz | 13.5 nV/rtHz | wire resistance at the input gates and sources |
| Supply current | at most 3 mA | 2.7 mA | IR drop on the rails; IBIAS already comes from the extracted ffbias |
| CMFB phase margin | at least 45 degrees | 50 degrees | routing on cmfb1, which reaches ten M3 gates, and on vbff |
| Offset sigma | at most 2 mV | 1.8 mV | no mismatch; the margin covers the draw, whose three draws differ by 0.3 mV |
| CMRR, PSRR at 1 MHz | at least 60 and 50 dB | 66 and 56 dB | asymmetric routing of the two sides |
| Noise at 10 kHz | at most 60 nV/rtHz | 54 nV/rtHz | as at 1 MHz |
| Start from the dead state | at most 20 us | 10 us | routing capacitance on the slow bias nets |
| Area | at most 0.03 mm2 | | the layout step |

## Every row on the schematic

`signoff run signoff/ffota.toml` on the committed netlist, with the extracted ffbias and the
ffota schematic (the run behind the pending rows; 165 runs, faults 3 of 3 caught, 117 s on eight
cores):

| Row | Limit | Worst | Where | Margin left | Extraction margin held |
|---|---|---|---|---|---|
| DC gain | at least 50 dB | 50.98 dB | fs 125 C | 0.98 dB | yes |
| Gain at 10 MHz | at least 28 dB | 30.81 dB | ss 125 C | 2.81 dB | yes |
| Unity-gain frequency | at least 300 MHz | 394 MHz | ss 125 C | 31 % | yes |
| Phase margin | at least 55 degrees | 89.3 degrees | sf 125 C | 34.3 degrees | yes |
| Noise at 1 MHz, with Rc's noise | at most 15 nV/rtHz | 8.46 nV/rtHz | ss 125 C | 44 % | yes |
| Supply current | at most 3 mA | 1.48 mA | ff 125 C | 51 % | yes |
| CMFB phase margin | at least 45 degrees | 57.2 degrees | ff 27 C, CMFB1 | 12.2 degrees | yes |
| Offset sigma | at most 2 mV | 1.66 mV | tt, 30 samples | 0.34 mV | yes |
| CMRR at 1 MHz, open loop | at least 60 dB | 67.2 dB | tt, sample 16 | 7.2 dB | yes |
| PSRR at 1 MHz, the worse supply | at least 50 dB | 77.0 dB | tt, sample 16, from VSS | 27.0 dB | yes |
| Noise at 10 kHz, with Rc's noise | at most 60 nV/rtHz | 20.8 nV/rtHz | sf 125 C | 65 % | yes |
| Start from the dead state | at most 20 us | 3.24 us | ss -40 C | 84 % | yes |
| Area | at most 0.03 mm2 | | | | the layout step |

Rc's noise, which ngspice leaves out, costs little at the worst points of the same run:

| Figure | Worst point | Without Rc's noise | With it |
|---|---|---|---|
| Noise at 1 MHz | ss 125 C | 8.07 nV/rtHz | 8.46 nV/rtHz |
| Noise at 10 kHz | sf 125 C | 20.63 nV/rtHz | 20.78 nV/rtHz |

## Layout

`fescue-sizer layout ffota` writes `layout/ffota.tcl` from `src/fescue_sizer/layout/ffota.py`
and runs Magic on it, which writes `build/gds/ffota.gds`. `make layout` writes the Tcl to
build/layout instead, and signoff's rebuilt check holds `layout/ffota.tcl` to it. The kit's
generators draw every transistor, resistor segment and MIM array. Transistors and resistors are
called with `guard 0`, so that no device brings a ring of its own that would hide a missing group
ring. Placement, wiring, rings and labels are ours.

### The floorplan

The p half lies left of a vertical axis and the n half right of it, and every row is centred on
the axis. The table runs from the top of the cell to the bottom. Each transistor group and the
passives sit in a closed tap ring of their own. The MIM stacks hang under the output group's ring
on both sides of the narrower groups below it, from the axis outwards CZ, Cx and Cc, each n stack
the mirror of its p stack.

| Group | Row | Devices, left to right | Ring | Matching |
|---|---|---|---|---|
| Output | output | M5P, M5R, M5N | N+ to VDD | mirrored, M5R on the p side |
| Load | load | half of MT2, M3P, MD, M3N, the other half of MT2 | N+ to VDD | mirrored, MT2 split between the two ends |
| Load | control | MPR, MQA, MQB, MPS, MSS | N+ to VDD | mirrored, MSS at the right end |
| Input pair | pair_a | half of M1P's units, half of M1N's | P+ to VSS | cross-quad, A B over B A |
| Input pair | pair_b | the other half of M1N, the other half of M1P | P+ to VSS | cross-quad |
| Feedforward | feedforward | M7P and M7N interleaved | P+ to VSS | ABBA about the axis |
| Bias | sink | MCA, half of M0, MNR, MS, MSK, the other half of M0, MCB | P+ to VSS | M0 in halves either side of MNR and MS |
| Bias | sense | MSA1, MSA2, MSB2, MSB1 | P+ to VSS | mirrored |
| Bias | mirror | MB, MR, MDA, MSUP, MSUN, MDB | P+ to VSS | MSUN against MSUP, MDB against MDA |
| Passives | passives | RSP segments, Rc segments, RSN segments | P+ to VSS | Rc ABBA, RSN in reverse order against RSP |

- Every transistor row ends in a dummy at each side, one finger like its neighbour with gate,
  source and drain on the ring's rail, so that LVS drops it as shorted. Its gate pad and both
  terminals join in one metal 1 sheet down to the rail track, because separate via pads on two
  stripes that close would break the metal 1 spacing.
- Each set of resistor segments has a dummy segment at both ends, both heads on VSS.
- The n devices of a mirrored row take their source and drain stripes in reverse order, so that
  each mirrors its p device across the axis.
- A unit whose L is under `SPLIT_BELOW_L` is drawn one generator call a finger. At that length
  the generator alternates the gate contacts above and below the row, and we want every gate pad
  above it on the gate tracks. M7 as sized is drawn this way, so its ABBA order runs finger by
  finger.
- The segments of a resistor fold, their heads alternating between the row's upper and lower
  tracks, so that the chain runs along the row.
- An N+ ring carries an nwell of our own grown past it by `NWELL_OVER_RING`.

### Routing

- Each row has metal 2 tracks above it for the gates and the upper resistor heads, and below it
  for sources, drains and the lower heads. Each gate pad bar rises on metal 1 to its track and
  each terminal stripe drops to its own, both through via1.
- A track runs from its first tap to its last and on to every metal 3 riser of its net. The
  rail's track also runs out to both sides of the ring, where an upright via1 keeps its metal 1
  pad inside the ring's band. The supply tracks are wider than the signal tracks.
- Two nets whose tracks lie more than `TRACK_SHARE` apart share one height. Where a p net and
  its n net overlap, they take slots at equal depth counted from the two ends of the row's
  tracks, so each sees a mirrored neighbourhood. The other nets pack the middle.
- The risers run on metal 3 and meet the tracks through via2. VSS rises on the axis. A net that
  reaches more than one row, a port or an inner net rises in a channel either side of it, each p
  net and its n net at equal offsets left and right.
- The nets of the capacitors rise beside their stacks instead, outside every ring below the
  output group. The bottom plate's net rises against the inner edge of its stack's sheet and
  joins it there, since a via2 under a capm breaks capm.8. The top plate's net rises in a gutter
  further in, `CAPM_TO_METAL3` from every capm (capm.11). VDD, the bottom plate of Cx, reaches
  the rows through its risers beside the two Cx stacks.
- In a stack the bottom plates of every column share one metal 3 sheet under all its arrays. The
  top plates join column by column on metal 4 and go up to a metal 4 bar above the stack, which
  runs in to a via3 on the top net's riser. No riser of another net runs under an array, while
  the metal 2 tracks that reach a riser further out pass under the stacks on their way.
- Every port is labelled on metal 3 at the lower end of its leftmost riser, with its port number
  in the order of the subcircuit line. cmfb1, vbff, ocm, gffp and gffn are labelled the same way
  without a port, so that their names survive extraction. cmloop cuts the first two, and every
  bench sets a nodeset on the last four (design review, findings R4 and R23). The script stops
  when a port or one of these nets has no riser to carry its label.

### Tap ribs

Each group is placed first with its rows `ROW_SPACE` apart. We then find how far any point of
its diffusion lies from the centre line of a ring band or of a rib, on a 0.5 um grid. A resistor
is poly over field oxide and has no diffusion to count. Where that passes `LATCHUP_REACH` of
rules.py, 13 um against the 15 um of LU.2 and LU.3, the group is placed again with a tap rib
between each two rows. A rib is a band of the ring's own tap, contacts and metal 1, joined to
both sides of the ring. The layout stops when a group is still past the reach after its ribs, as
a group of one row would be, since it has no place for a rib.

### Drawn from the size record

No coordinate is typed for one size. The layout reads the size record, build/size/ffota.json,
through `src/fescue_sizer/cells/ffota.py`, so every unit, finger, length, resistor segment and
MIM unit follows the sizing.

- Before placing, each distinct generator call is drawn once in Magic and its shapes are read
  back, so the rows are placed on what the kit draws rather than on offsets copied from one kit
  version.
- The layout stops when the record holds a device that the floorplan has no place for, lacks one
  that it places, or holds capacitors other than Cx, Cc and CZ of each side.
- The start-up devices are drawn where the record holds them. MSS sits at the right end of the
  control row, MSK in the sink row, MSUP and MSUN in the mirror row. A record without them, as in
  the start-up fault, draws those rows without them.
- A fault that patches the sizing rebuilds the layout through `size` and `layout`, so that the
  record, the netlist and the layout agree (design review, finding R20).

### What it measures

`signoff run signoff/ffota.toml` at 2800d66 (6 minutes on six cores) passed Magic's full rules
and the kit's KLayout deck, LVS and the guard-ring check, and caught all seven faults. The cell
is 175.5 by 230.2 um, 40411 um2, against the 0.03 mm2 stretch row, which stays on
signoff/pending (see "Area").

Magic's extraction in the same run puts this capacitance on each net of a pair, to every other
net:

| Nets | p side | n side | Difference |
|---|---|---|---|
| INP, INN | 163.28 fF | 161.21 fF | 2.07 fF |
| gffp, gffn | 188.17 fF | 191.59 fF | 3.42 fF |
| x1p, x1n | 459.51 fF | 464.42 fF | 4.91 fF |
| OUTP, OUTN | 221.60 fF | 228.48 fF | 6.88 fF |

- The gff nets differ by 3.42 fF against the 28 fF that would take the CMRR under 60 dB
  (design review, R21).
- gffp couples 10.75 fF to OUTN and gffn 14.76 fF to OUTP, the cross terms of the feedforward
  path. gffp has 41.06 fF to VSS and gffn 39.52 fF.
- The input nets carry Cc's bottom plates, and each couples about 107 fF to the opposite gff
  beside Cc itself. INP has 39.75 fF to VSS and about 7 fF to VDD, most of it where its track
  passes under the Cx stack on its way out to Cc.

### Area

| Attempt | Run | Floorplan | Area |
|---|---|---|---|
| 1 | f964168 | a MIM band above the output group, stacks from the channel outwards, first sizing | 52286 um2 |
| 2 | 452cc3f | the same floorplan after two passes of the closure loop on the extracted wiring, which widened M5 to five fingers a unit and the output row to 174 um | 60535 um2 |
| 3 | 2800d66 | the stacks hang under the output group beside the narrower groups below it | 40411 um2 |

- With attempt 2's sizing we also drew the band with at most 5 to 11 units a column. Fewer rows
  made the band wider than the output row, and no count gave less than 60535 um2.
- In attempt 3 the output row, 175.5 um wide, sets the width, and the column of six groups,
  each in its own ring with one metal 2 track for each net of each row, sets the height of
  230.2 um. The 76 MIM units take about 11500 um2 of the 40411 um2.
- At this width 30000 um2 needs a height of 171 um. We have not drawn a floorplan that gets
  there, and we have not shown that none can, so the row stays on signoff/pending as unmet
  with its best figure.

### What the layout does not yet do

- The input and gff nets are not shielded, though the specification asks for a shielded input
  route. The architecture's layout section puts INP, INN, gffp and gffn on metal 2 between
  grounded metal 1 below and grounded metal 3 above, with grounded metal 2 side wires. None of
  these is drawn. Every row's tracks run on metal 2 and every riser on metal 3, so the risers of
  other nets cross the input and gff tracks where a shield above would run, and the gate stubs
  of the pair and of M7 run on metal 1 under them. A shield needs those risers bridged on metal 4
  over each shielded track, and slots for the side wires. The case in tests/test_layout_ffota.py
  that traces the four nets in the drawn GDS fails, and stays as a listed miss.
- Cc and CZ are mirrored stacks, each side's on its own side of the axis, not common-centroid
  pairs across it as the design review asks (finding R25). Rc is ABBA. A common-centroid Cc in
  this floorplan takes a second column and gutter on each side, about 7000 um2 more, and a
  common-centroid CZ needs two units a side where the sizing draws one. The size record puts the pair
  sigma of Cc at 0.021 % against 0.35 % for Rc, so Cc's mismatch is small beside Rc's. CZ's,
  0.150 %, is nearer, and we have not measured its share of the CMRR. We have left the two
  capacitors mirrored. The centroid case in the same
  test file fails, and stays as a listed miss.
- signoff/ffota.toml extracts the OTA with C only. Its comment gives the reason. With R as well
  the extracted netlist grew so large that one loop run took minutes on eight cores, more than
  CI's 60 minutes on two cores can hold for every bench. The extracted rows therefore see the
  wiring's capacitance and not its resistance. ffbias is extracted with R and C.
- signoff runs no antenna rules, and it checks density only on a finished tile, which the OTA is
  not. Neither is judged here.

## Every row after extraction

Three runs of `signoff run signoff/ffota.toml`: the schematic run above, the first layout at
f964168, and the layout at ea2ba75, with the stacks beside the column, three passes of the
closure loop on its extracted wiring and the open-loop PSRR bench. The worst point and the
margin are those of the last.

| Row | Limit | Schematic | First layout | Last layout | Where | Margin left |
|---|---|---|---|---|---|---|
| DC gain | at least 50 dB | 50.98 dB | 50.93 dB | 51.09 dB | fs 125 C | 1.09 dB |
| Gain at 10 MHz | at least 28 dB | 30.81 dB | 30.45 dB | 30.72 dB | ss 125 C | 2.72 dB |
| Unity-gain frequency | at least 300 MHz | 394 MHz | 339 MHz | 388 MHz | ss 125 C | 29 % |
| Phase margin | at least 55 degrees | 89.3 degrees | 89.1 degrees | 89.4 degrees | sf 125 C | 34.4 degrees |
| Noise at 1 MHz, with Rc's noise | at most 15 nV/rtHz | 8.46 nV/rtHz | 8.45 nV/rtHz | 8.38 nV/rtHz | ss 125 C | 44 % |
| Supply current | at most 3 mA | 1.48 mA | 1.48 mA | 1.76 mA | ff 125 C | 41 % |
| CMFB phase margin | at least 45 degrees | 57.2 degrees | 57.6 degrees | 55.9 degrees | ff 27 C | 10.9 degrees |
| Offset sigma | at most 2 mV | 1.66 mV | 1.61 mV | 1.87 mV | tt, 30 samples | 0.13 mV |
| CMRR at 1 MHz, open loop | at least 60 dB | 67.2 dB | 67.5 dB | 69.3 dB | tt, sample 25 | 9.3 dB |
| PSRR at 1 MHz, the worse supply | at least 50 dB | 77.0 dB | 76.5 dB | 68.9 dB | tt, sample 21, from VSS | 18.9 dB |
| Noise at 10 kHz, with Rc's noise | at most 60 nV/rtHz | 20.8 nV/rtHz | 20.8 nV/rtHz | 20.7 nV/rtHz | sf 125 C | 65 % |
| Start from the dead state | at most 20 us | 3.24 us | 4.78 us | 4.69 us | ss -40 C | 77 % |
| Area | at most 0.03 mm2 | | 0.0523 mm2 | 0.0404 mm2 | bounding box | unmet |

- The first layout lost most on the unity-gain frequency, from 394 to 339 MHz at ss 125 C. The
  closure loop on the extracted wiring took it back to 388 MHz, for 0.28 mA more supply current.
- The schematic's and the first layout's PSRR come from the bench in unity feedback, the last
  from the open-loop bench with the inputs held (design review, R39). On the same netlist the
  unity-feedback bench read 78.5 dB at 2800d66, so the 9.6 dB between the two is the bench's,
  not the layout's.
- The offset sigma is signoff's 30 samples at tt, drawn again on each netlist. Over the five
  extracted runs of this note (f964168, 4c2f0f2, 452cc3f, cebe28e and 2800d66) it read 1.61,
  1.78, 1.10, 1.29 and 1.87 mV. A sigma from 30 samples has a standard error of about 13 % of itself,
  and all but one of the five lie within two standard errors of their mean of 1.53 mV. The last
  run's 0.13 mV of margin is the narrowest of any row.
- The extracted wiring carries C only (see "What the layout does not yet do"), so these figures
  see no wire resistance.

## The closure loop after extraction

`fescue-sizer wiring ffota` reads the netlist that signoff's extraction leaves in
build/signoff/ffota/netlists/ffota.spice and writes cells/ffota-wiring.toml, each net's
capacitance to every other net and the parts of it between two nets. `size ffota --wiring`
takes the worse side of each into the closure loop, so that Rc Cc = Ro1 Co1 and wz2 = wpL hold
with the wiring in place. The Makefile and the two sizing faults size with it.

| Part | Where the closure takes it |
|---|---|
| x1, the whole net | Co1 |
| x1 to its own output | Co1 again, times Gm2 RL, as M5's gate-drain capacitance |
| gff to the opposite input | Cc, beside which it lies |
| gff to the opposite output | CZ, so the drawn CZ is smaller by as much |
| gff to its own output | M7's gate-drain capacitance, in the gain at 10 MHz |
| gff, the rest | the gate capacitance beside Cc, in the divider and in Rc |
| the outputs, the whole net | CL_eff |

We ran the loop three times. The first pass took the wiring of the first layout (f964168), the
second the wiring of the layout that the first pass drew (4c2f0f2), and the third the wiring of
the second pass's sizing drawn with the stacks beside the column (cebe28e).
cells/ffota-wiring.toml holds the third:

| Part | First pass | Second pass | Third pass | The third pass's layout |
|---|---|---|---|---|
| x1 | 510.74 fF | 467.87 fF | 463.86 fF | 464.42 fF |
| x1 to its own output | 24.57 fF | 30.26 fF | 31.47 fF | 31.74 fF |
| gff | 179.61 fF | 181.73 fF | 191.91 fF | 191.59 fF |
| gff to the opposite input | 106.46 fF | 106.47 fF | 107.44 fF | 107.44 fF |
| gff to the opposite output | 13.36 fF | 13.50 fF | 14.82 fF | 14.76 fF |
| gff to its own output | 5.31 fF | 6.17 fF | 5.77 fF | 5.80 fF |
| the outputs | 181.73 fF | 223.80 fF | 227.56 fF | 228.48 fF |

The last column is the extraction of the layout at 2800d66. It moved no part by more than
0.92 fF from what the third pass took in, so we stopped there.

`size ffota --wiring cells/ffota-wiring.toml` printed this table of the third pass's last
closure step, without the wiring and with it:

| Figure | Without wiring | With wiring |
|---|---|---|
| Co1 | 7.93 pF | 8.84 pF |
| CL_eff | 1.99 pF | 2.24 pF |
| Gate capacitance beside Cc | 386 fF | 471 fF |
| Cc divider | 0.838 | 0.817 |
| fpo | 769 kHz | 690 kHz |
| fpL | 24.4 MHz | 21.6 MHz |
| fc | 744 kHz | 689 kHz |
| fz1 | 744 kHz | 689 kHz |
| fz2 | 23.6 MHz | 21.7 MHz |
| fu | 562 MHz | 486 MHz |

- The loop settled at Gm2 4.35 mS and Gmc 8.38 mS, against 3.36 and 6.46 mS without the wiring.
  Cx fell from 33 units a side to 26 and a trim, M5's unit grew from four fingers of 9.42 um to
  five of 9.76 um, and M7's finger from 9.34 to 12.09 um.

On the extracted netlist of 2800d66 we ran the step and pz benches at tt and ss, 27 and 125 C
(`signoff sim signoff/ffota.toml pz step --corner tt,ss --at temp=27,125`, 8 runs, about 5
minutes on six cores). `fescue-sizer sim ffota --extracted --benches pz,step --corners tt,ss`
runs the same two benches at the three temperatures.

| Point | Settled to 1 % | Settled to 0.1 % | Overshoot | Slew |
|---|---|---|---|---|
| tt 27 C | 5.31 ns | 20.57 ns | 0 % | 405 V/us |
| tt 125 C | 4.78 ns | 20.37 ns | 0 % | 392 V/us |
| ss 27 C | 6.75 ns | 24.96 ns | 0 % | 389 V/us |
| ss 125 C | 6.07 ns | 24.52 ns | 0 % | 378 V/us |

- The 100 mV step settles to 0.1 % within 25 ns at every point, so neither doublet leaves a slow
  tail that reaches 0.1 %. A doublet whose pole and zero sat 10 % apart near 690 kHz would hold
  an error of that order for microseconds.
- The swing and margins benches on the same netlist, through `fescue-sizer sim ffota --extracted
  --benches swing,margins --corners tt,ss` at the three temperatures, gave a differential swing
  of 1.745 to 1.783 V and a least vds less vdsat of 108.5 mV, at ss -40 C. The margins bench
  passes over the start-up devices by their net dead, which the layout labels for it.
- ngspice's .pz reached its iteration limit at all four points and left its search seeds among
  the roots, so we quote nothing from that run. The pz bench now fits its table to the AC
  response instead (see "The pole and zero table").

## The pole and zero table

The pz bench prints the open-loop differential response from 100 Hz to 10 GHz, 20 points a
decade, into its log. `fescue_sizer.benches.pz` fits poles and zeros to it by vector fitting,
with the fewest poles that come within 0.2 % of the response at every point, drops a pole and a
zero that cancel to the data's last digit, and keeps the roots under 10 GHz. It then rebuilds the
response from that table alone at each decade from 1 kHz to 100 MHz and fails the point if the
table is off the run by more than 0.5 dB or 3 degrees (design review, R40).

`fescue-sizer sim ffota --extracted --benches pz` on the extracted netlist of 2800d66 gave a
table at all 15 points, four poles and three zeros under 10 GHz at each, in about 10 seconds on
six cores. At four points:

| Point | DC gain | p1 | z1 | p2 | z2 | p3 | z3 | p4 |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 56.97 dB | 552 kHz | 684 kHz | 733 kHz | 24.3 MHz | 37.9 MHz | 480 MHz | 483 MHz |
| ss 125 C | 55.95 dB | 498 kHz | 543 kHz | 600 kHz | 20.1 MHz | 30.7 MHz | 405 MHz | 408 MHz |
| fs 125 C | 51.09 dB | 570 kHz | 663 kHz | 1.29 MHz | 23.1 MHz | 36.1 MHz | 498 MHz | 501 MHz |
| ff 125 C | 52.70 dB | 685 kHz | 882 kHz | 1.21 MHz | 29.4 MHz | 49.9 MHz | 627 MHz | 631 MHz |

- The DC gain of the fit agrees with the loop bench's row: 51.09 dB at fs 125 C in both.
- p1 is the dominant pole, fpo. z1 and p2 are the first doublet, the closure's fz1 and fc, 1.07
  to 1.95 times apart over the 15 points, where the closure at tt 27 C predicts 689 kHz for both.
- z2 and p3 are the second doublet, the closure's fz2 and fpL. The closure puts both at 21.7 MHz
  at tt 27 C; the fit puts the zero at 24.3 MHz and the pole at 37.9 MHz, and over the 15 points
  the output pole sits 1.4 to 1.8 times above the zero. A zero below its pole adds phase, and the
  loop bench's phase margin is 89 degrees at worst. The step bench settles to 0.1 % within 25 ns,
  so neither doublet leaves a slow tail.
- z3 and p4 near 480 MHz stand under 1 % apart. The fit needs the pair to follow the response
  near fu, and the pair moves the response below 100 MHz by less than the check's limits.

## The crossings

The specification's rules ask for the shortest bench at the crossings that the ranges allow
before the corners count as closed. signoff runs only a configuration's corners, and it puts a
listed cell's netlist in place of a deck's own copy (design review, R15), so the crossings have
their own configuration, `signoff/ffota-crossings.toml`. It includes the locked limits and adds
four corners.

| Corner | Devices | Resistors and capacitors | Temperatures run |
|---|---|---|---|
| ss_cold | ss | high | -40 C |
| ff_hot | ff | low | 125 C |
| ff_rc_high | ff | high | -40, 27 and 125 C |
| ss_rc_low | ss | low | -40, 27 and 125 C |

- Its ffota is `build/crossings/ffota-cold.spice`, `-room` or `-hot`, chosen by `-D
  temperature=...`. `python -m fescue_sizer.crossings write` draws each copy from
  cells/ffota.spice with every res_xhigh_po segment at the resistance that the kit declares at
  that temperature against 27 C (1.1778 at -40 C, 0.7839 at 125 C), through the segment's
  resistance line from the sizing record. That is Rc alone now, as the sense resistors are
  res_high_po, whose coefficient ngspice applies.
- `python -m fescue_sizer.crossings check` then reads every run's netlists, cells.spice and a
  command bench's own copies, and fails unless each res_xhigh_po segment has the length that the
  run's temperature calls for (R15). Its tests hold a run that simulated the flat resistor, one
  that simulated the other temperature's copy, and a length just past the step, each failing.
- `make crossings` writes the copies, runs op, loop and cmloop at the 8 points with the extracted
  ffbias, and checks every run.

`make crossings JOBS=8` on the committed netlist (78 s on eight cores):

| Point | DC gain | Gain at 10 MHz | Unity-gain frequency | Phase margin | Supply current | Least CMFB margin |
|---|---|---|---|---|---|---|
| ss_cold, -40 C | 55.96 dB | 31.48 dB | 450 MHz | 89.6 degrees | 0.75 mA | 68.6 degrees |
| ff_rc_high, -40 C | 56.47 dB | 31.62 dB | 481 MHz | 89.8 degrees | 0.78 mA | 65.5 degrees |
| ss_rc_low, -40 C | 55.75 dB | 33.68 dB | 596 MHz | 89.7 degrees | 1.03 mA | 62.1 degrees |
| ff_rc_high, 27 C | 55.91 dB | 30.96 dB | 441 MHz | 89.8 degrees | 0.90 mA | 63.5 degrees |
| ss_rc_low, 27 C | 55.81 dB | 33.22 dB | 568 MHz | 89.7 degrees | 1.21 mA | 59.6 degrees |
| ff_hot, 125 C | 52.56 dB | 32.30 dB | 529 MHz | 90.0 degrees | 1.48 mA | 57.8 degrees |
| ff_rc_high, 125 C | 52.77 dB | 30.39 dB | 404 MHz | 89.8 degrees | 1.08 mA | 63.8 degrees |
| ss_rc_low, 125 C | 55.43 dB | 32.76 dB | 522 MHz | 89.6 degrees | 1.45 mA | 58.3 degrees |

- Every row holds at every crossing, each with its extraction margin. No case needed mending,
  so none is kept as a row of its own. The check found all eight scaled Rc segments in all 24
  runs.
- The least gain at 10 MHz, 30.39 dB, is at ff devices with res and cap high at 125 C: the high
  cap corner raises Cx and Cc, and res high lowers IBIAS to 20.2 uA, so the branch carries less.

What the Rc Cc spread costs. ss_cold and ff_hot are the specification's ss and ff corners at
-40 and 125 C with Rc scaled, so `signoff run signoff/ffota.toml` gives the same points with the
flat Rc that the signed-off rows see:

| Point | Rc Cc over Ro1 Co1 | Gain at 10 MHz | Unity-gain frequency | Phase margin | Least CMFB margin |
|---|---|---|---|---|---|
| ss -40 C, flat | 1.00 | 31.42 dB | 450.3 MHz | 89.60 degrees | 68.6 degrees |
| ss -40 C, declared | 1.18 | 31.48 dB | 450.2 MHz | 89.58 degrees | 68.6 degrees |
| ff 125 C, flat | 1.00 | 32.43 dB | 529.0 MHz | 89.98 degrees | 57.8 degrees |
| ff 125 C, declared | 0.78 | 32.30 dB | 529.3 MHz | 89.98 degrees | 57.8 degrees |

The declared spread moves the gain at 10 MHz by +0.06 and -0.13 dB and the unity-gain frequency
and phase margins by less than 0.1 %, inside the article's finding that 0.4 to 2.5 times Ro1 Co1
moves a dB or two. The signed-off temperature rows see the flat Rc, and the datasheet will say so.

## Mismatch and step benches

The mismatch rows run at tt with 30 samples, with IBIAS from ffbias.

| Bench | Set-up | Figure |
|---|---|---|
| cmrr | open loop at 1 MHz: unity feedback at DC through 1 MH from each output to the opposite input, each input driven through 1 F, first in opposite phase and then in phase | cmrr_1meg_db, the differential gain over the gain from the input common mode at the pins to the differential output |
| psrr | unity feedback, a differential source in both feedback paths; then the one VDD of both cells, then the OTA's VSS pin through its own source with the bias cell, inputs, VOCM and loads on the true ground | psrr_vdd_1meg_db, psrr_vss_1meg_db, and psrr_1meg_db, the worse of the two, which the row judges |
| offset | the operating point | vos_mv, the differential output, within 0.2 % of the input offset at 50 dB of gain |
| step | a 100 mV differential step in both feedback paths at 100 ns, held for 2 us | overshoot_pct, settle1_ns, settle01_ns, slew_v_us, no row |

- The cmrr bench once injected the common mode in both feedback paths of the OTA in unity
  feedback and divided the differential output by the injection. A second loop runs from the
  input common mode through Cc, gff and M7 and back through the feedback, with 8 to 12 dB of
  gain at 1 MHz, so only 0.23 to 0.28 of the injection reached the pins and the bench read 11 to
  13 dB high (design review, R24). Now the common mode is driven at the pins and read there. On
  the 1a55fef netlist over signoff's draw the open-loop bench gives 54.27 to 85.02 dB, the
  review's open-loop figures, where the old bench printed 66.9 to 99.3 dB.
- The psrr bench keeps unity feedback. The injection and the ripple reach the differential output
  through the same differential loop, so its (1 + T) cancels in the ratio. A common mode that
  the ripple raises returns to the inputs and reaches the differential output only through the
  CMRR, 60 dB or more down.
- The mismatch benches start their operating point near the answer, as every bench but the
  start-up bench does (see "Starting the operating point").
- The step bench resolves its run to 50 ps. At 1 ns the overshoot of a known second-order loop
  read 10.4 % against 8.8 % worked in scipy.

Over the three draws of 30 samples on the schematic with the ffbias schematic, from `signoff sim
signoff/ffota.toml cmrr psrr offset --samples 30 --schematic` (with `--seed 7` and `--seed 11`)
on the committed netlist, and the same without offset on the 1a55fef netlist with today's
benches, before Rc was widened:

| Draw | Offset sigma | Least CMRR, before | Least CMRR | Least PSRR from VDD, before | from VDD | Least PSRR from VSS, before | from VSS |
|---|---|---|---|---|---|---|---|
| signoff's own, as `signoff run` judges it | 1.71 mV | 54.27 dB | 70.59 dB | 83.34 dB | 83.13 dB | 66.70 dB | 79.78 dB |
| seed 7 | 1.47 mV | 57.66 dB | 70.05 dB | 83.13 dB | 83.41 dB | 69.03 dB | 79.15 dB |
| seed 11 | 1.76 mV | 56.48 dB | 69.49 dB | 82.89 dB | 83.26 dB | 68.42 dB | 81.62 dB |

- `signoff run signoff/ffota.toml`, with the extracted ffbias, gives 1.66 mV, 67.22 dB and
  77.01 dB over its own draw, the last from VSS (83.89 dB least from VDD).
- The PSRR from VSS is the worse side, and it rose by 11 to 13 dB when Rc was widened while the
  PSRR from VDD stayed put. So the two sides' Rc mismatch converts VSS ripple too, most likely
  ripple that M7's gate-source capacitance carries onto each gff. We read this from the three
  draws and ran no one-sided case for it.

The step at the 15 points of the sim run shows no overshoot. 1 % settling takes 2.9 to 6.3 ns
and 0.1 % settling 19 to 27 ns. Before CZ and the divider-aware closure loop the 0.1 % settling
reached 77 ns at fs 125 C, where the doublet near fpo left its slow tail. The steepest slope of
the 100 mV step is 352 to 421 V/us.

Each bench was first run on macromodels with known answers:
- For cmrr, a gm mismatch of 0.1 % in both signs and of 1 %, and a stand-in whose output common
  mode follows its input common mode (by 0, -3 and 0.5) beside a known conversion, with both signs
  of it. With a follow of -3, as the OTA's, the old in-loop bench read 72.0 dB where the answer is
  60.0 dB, and the open-loop bench reads 60.0 dB. A conversion 1 % either side of 60 dB passes and
  fails the row.
- For psrr, a transconductance from VDD and another from VSS to the first node, each against the
  true ground, unequal in both orders and of both signs, with the row taking the worse, and a VSS
  gain just either side of 50 dB.
- For offset, an input offset of +1 and -2 mV.
- For step, a first-order and a second-order loop, whose settling and overshoot a scipy step
  response of the same transfer function gives.

The datasheet's input capacitance and output swing come from two benches without a row, in
`signoff sim signoff/ffota.toml swing pz --schematic --at temp=-40,27,125`:

- The pz bench also runs AC at 1 MHz and prints cin_ff, the current that each input draws under
  the open-loop differential drive. In the sim run it reads 1.5 to 6.0 pF. The input pair's gate
  is only about 0.16 pF of it: open loop at 1 MHz the outputs swing about 40 times the input, and
  Cc carries that through M7's gate-drain capacitance, less what CZ returns, and M1's Miller
  part to the inputs. In unity feedback the inputs see far less.
- The swing bench ramps the differential drive in unity feedback from 0 to 3.4 V over 40 us and
  prints swing_v, the differential output at which the output trails the drive by 1 %. It reads
  1.68 V at fs 125 C to 1.79 V at sf -40 C, each output within about 60 mV of its rail. A dc
  sweep of the same drive lost convergence at several points, where res_xhigh_po's voltage term
  overflowed, so the bench ramps in a transient.
- Both were first run on known models: 200 and 500 fF at each input, and outputs limited to
  1.0 and 1.4 V by a tanh, whose 1 % point the test works out by bisection.

## The Gmc fault

The fault `gmc_width_quartered` writes M7P and M7N at a quarter of their width after the closure
loop. M5 still sets the branch current and CMFB2 moves vbff to carry it, so M7 runs at a higher
gm/ID rather than a quarter of its gm, where CMFB2's range allows. In `signoff run` the
unity-gain frequency falls to 98.9 to 562 MHz over the 15 points, 7 of them under 300 MHz,
against 394 to 628 MHz unquartered, and the fault is caught on spec:ugf (design review, R9).
