# ffota, the OTA

## Design

ffota is a fully differential two-stage OTA compensated by a Gm feedforward branch, after the
article "Design of a two-stage op amp with Gm feedforward compensation". The main path runs
through Gm1, the internal node (Ro1, Co1), Gm2 and the output node (RL, CL). The feedforward
path runs from the input through the high-pass Cc, Rc into Gmc, which drives the output. The
internal node is the dominant pole, Rc Cc = Ro1 Co1 cancels the feedforward pole with the first
zero, and the second zero wz2 = Gm1 Gm2 / (Gmc Co1) cancels the output pole (the article,
sections 3 and 4.3).

At this step the hand figures exist, with the input device read from the device tables
(`doc/lut.md`), and `fescue-sizer size ffota` turns them into the transistor netlist
`cells/ffota.spice`. The op, start-up, loop, noise, pz, cmloop and margins benches run on it.
The mismatch benches and the layout come in later steps, and every OTA row stands on
`signoff/pending`.

## The schematic

Each side has the main path M1, x1, M5 and the feedforward path Cc, gff, M7, as in the
architecture. The p side is drawn below; the n side mirrors it, and Cc of each side comes from the
opposite input.

```
 VDD ─┬──────────┬────────────┬───────────────┬──────────────┐
    M3P (cmfb1) CXP to x1p  M5P (x1p)        MD diode       M5R diode
      │          │            │               │ cmfb1         │ vref
 INP─M1P── x1p ──┴──── gate   OUTP ── RSP ── ocm              MNR to VSS
      │ tail                  │
     M0 (10 units)          M7P (gffp)
                              │
 INN ── CCP ── gffp ── RCP ── vbff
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
  Cx and Cc are 10 by 10 um cap_mim_m3_1 units with one trimmed unit, and Rc and the sense
  resistors are res_xhigh_po_0p69 segments of at most 40 um, sized from the combined model's
  resistance (ngspice, two lengths, tt 27 C).

## Why the plan's devices changed

- M7 runs at gm/ID 20, L = 0.18 um, not gm/ID 10, L = 0.3 um. The CMFB2 loads are units of M7 at
  one unit of current, and every finger must stay in the device tables' width bin of 7 um and
  more. At gm/ID 10 a 20 uA unit needs 1.3 um. Near weak inversion Gmc follows current rather
  than W, so the closure loop moves the branch current, not M7's gm/ID.
- With M7 at gm/ID 20 the branch carries about 200 uA rather than 400 uA, and M5 at gm/ID 12
  gives Gm2 of 2.4 mS (the spec's target) rather than 1.4 mS. The lower first-stage resistance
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

## Sizing and the closure loop

`fescue-sizer size ffota` reads spec/ffota.toml, build/hand/ffota.json and the device tables.

- Every current is a count of 20 uA units, copied from IBIAS. The input pair takes Gm1 at gm/ID
  18, the branch Gmc at M7's gm/ID, rounded to whole units.
- Each device's W is its unit current over id/W at its gm/ID, L, VDS and VSB at tt 27 C. W is
  split into fingers near 10 um, and a finger outside the tables' bin stops the command.
- The closure loop of the article's section 7.2, step 8, then runs four passes. Each writes the
  netlist, simulates the operating point at tt 27 C with ffbias, reads gm, gds and the
  capacitances of M1, M3, M5, M7 and the CMFB1 sense device, and works Ro1, RL, Co1 (M5's gate
  with its Miller part, the drains on x1 and the sense gate, plus Cx) and CL_eff (1 pF, the route,
  the output drains, the opposite input's gate and Cc in series with M7's gate).
- Between passes the branch current moves Gmc onto 2 pi fu CL_eff over the worst-over-typical
  ratio, Cx puts wz2 on wpL for that Gmc, and Rc keeps Rc Cc = Ro1 Co1. M5 and M7 units change
  their current together, so each stays at its reference's current density.
- When the last pass still moves fz2 or fpL by more than 2 %, or Gmc from the zero condition and
  Gmc from fu differ by more than 2 %, the command stops and writes no netlist.
- build/size/ffota.json holds every device's W, L, fingers, units, gm/ID and current with the
  tables' gm, gds and Cgg, the simulated figures of the probed devices, the predicted and
  simulated Ro1, Co1, RL, CL_eff and pole and zero table, and each pass.

The last pass of `fescue-sizer size ffota` on the committed spec (the run behind the committed
netlist, four passes, 45 s on one core):

| Figure | Tables, at the nominal unit current | Simulated, tt 27 C |
|---|---|---|
| M1 gm, current | 1.80 mS, 100 uA | 1.90 mS, 106 uA |
| M5 gm, current | 2.24 mS, 205 uA | 2.60 mS, 254 uA |
| M7 gm, current | 4.09 mS, 205 uA | 4.98 mS, 254 uA |
| Ro1, RL | 26.6 kOhm, 6.16 kOhm | 26.1 kOhm, 5.27 kOhm |
| Co1 (Cx 7.01 pF), CL_eff | 8.41 pF, 1.62 pF | 8.48 pF, 1.63 pF |
| A0 | 660 V/V | 678 V/V (56.6 dB) |
| fpo, fz1 | 711 kHz, 718 kHz | 719 kHz, 718 kHz |
| fpL, fz2 | 15.9 MHz, 18.6 MHz | 18.6 MHz, 18.6 MHz |
| fu from Gmc and CL_eff | 400 MHz | 487 MHz |

- The tables predict each device's gm at its current within a few percent (M7's gm/ID is 19.6
  in simulation against 20). The mirrors carry 6 % to 24 % more than their nominal units: long
  channels still leave VDS differences between each diode and its copies, and x1 settles a few
  millivolts under vref. The loop absorbs this by moving the branch scale to 0.93.
- The hand estimates in spec/ffota.toml now come from this run: the Co1 parasitic (1.47 pF
  against the first cut's 0.6 pF) and the worst-over-typical Gmc (0.76 at ss 125 C, M7's gm at
  its unit current over the device tables' corners and temperatures, against the first cut's
  0.8). hand prints each with its source.
- Before the input pair moved to gm/ID 18, a rough open-loop AC run at tt 27 C (differential
  input, 1.3 pF on each output, not a bench of the project) gave 55.8 dB at DC, 29.1 dB at
  10 MHz, 397 MHz unity gain and a phase of -90.5 degrees there, close to the loop bench's
  55.8 dB, 29.0 dB, 429 MHz and 90.8 degrees in unity feedback on the same netlist.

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
  stay off. The supply current at ff 125 C rose from 1.2154 to 1.2168 mA.
- The start-up devices load x1 with two 1/1 um drains and ocm with one gate, a few femtofarads
  against Co1's 6.9 pF, so they move no small-signal row by a measurable amount. They are drawn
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
| From the supply ramp | 3.76 us | fs -40 C | 15 of 15 start |
| From the dead state | 3.18 us | ss -40 C | 15 of 15 start, x1p 1.8 V and OUTP 0 V at t = 0 |

## Operating point and margins

`signoff sim signoff/ffota.toml op --schematic --at temp=-40,27,125` runs the op bench with ffbias
at the five corners and three temperatures. The supply current into the OTA's VDD (the bias
cell's own supply is apart) runs from 0.64 mA at ss -40 C to 1.26 mA at ff 125 C, against the
3 mA row. IBIAS runs from 14.9 to 28.5 uA over the same points.

The op bench prints idd_ma only while IBIAS lies between 5 and 60 uA and the output common mode
is within 0.2 V of VOCM (design review, R17). Otherwise it prints 999 and says why, so a dead
operating point cannot meet the maximum.

The margins bench (`signoff sim signoff/ffota.toml margins --schematic --at temp=-40,27,125`,
schematic only, no row) runs `fescue_sizer.benches.margins`. It reads every transistor of ffota
from the netlist that signoff hands it, prints vds and vdsat of each from the operating point and
reports the least |vds| - |vdsat| with its device. Every device keeps at least 62 mV, least at
sf -40 C on the CMFB2 tail MT2, 109 mV at ss -40 C (MT2) and 172 mV at ff 125 C (M3P). The
figures come from the sim run of the start-up table above.

## Hand figures

`fescue-sizer hand spec/ffota.toml` takes the targets and estimates in `spec/ffota.toml` and
works in this order.

- CL_eff is the 1 pF load plus the output's own capacitance, the opposite input's Cgg at its
  worst corner, the Cc branch and the input route (design review, finding R1).
- The opposite input's Cgg comes from the device tables. The nfet_01v8_lvt input device gets
  its W from gm/ID = 15 at L = 0.5 um, tt 27 C and 100 uA (Gm1 / 15). Its Cgg is then read at
  the same 100 uA at five corners and three temperatures, at VDS 0.7 V and VSB 0.45 V, and the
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
| Gm1, Gm2 | 1.5 mS, 1.4 mS |
| Gmc from fu, from the zero condition | 4.02 mS, 4.01 mS |
| Ro1, Co1, Cx | 79 kOhm, 2.75 pF, 2.15 pF |
| Input device, its largest Cgg | W 27.8 um, L 0.5 um, 83 fF at ff -40 C |
| RL, CL_eff | 3.8 kOhm, 1.38 pF |
| Rc, Cc | 217 kOhm, 1 pF |
| A0 | 630 V/V, 56.0 dB |

| Pole or zero | Frequency |
|---|---|
| fpo | 733 kHz |
| fpL | 30.3 MHz |
| fc | 733 kHz |
| fz1 | 733 kHz |
| fz2 | 30.2 MHz |
| fu (typical) | 462 MHz |

- The supply current is 1.20 mA at the typical IBIAS and 1.72 mA at the worst, scaled by the
  IBIAS ratio of 1.43 measured on ffbias (finding R2). The row allows 3 mA.
- Rc is a res_xhigh_po, whose temperature coefficient ngspice does not apply (finding R3). hand
  reads the declared coefficient from the kit's model card (tc1 -2.47e-3 /K, tc2 2.7e-6 /K2,
  tnom 25 C) through `fescue_sizer.lut.resistors`. With it, Rc Cc is 1.17 Ro1 Co1 at -40 C and 0.78 Ro1 Co1 at 125 C. The
  article's section 6.5 finds 0.4 to 2.5 times Ro1 Co1 costs or gains a dB or two and a few
  degrees, so we keep the nominal condition and carry the spread into the datasheet.

The Co1 parasitic and the worst-over-typical Gmc are still hand estimates, each with its source
in the spec file. The sizing step replaces them with the sized devices' table figures.

The first cut of the plan took the input device at about 100/0.5 and its Cgg at 0.25 pF, which
gave CL_eff 1.55 pF. The tables put gm/ID = 15 at 3.6 uA/um, so 100 uA needs 27.8 um, and its
largest Cgg is 83 fF. CL_eff falls to 1.38 pF and the typical Gmc to 4.02 mS. Co1 does not
depend on CL_eff, because Gmc and wpL scale against each other in the zero condition.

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
| loop | unity feedback, a Tian probe in each feedback path driven in opposite phase, both CMFB loops closed | dc_gain_db at 100 Hz, gain_10meg_db, ugf_mhz, pm_deg |
| noise | unity feedback, one noiseless source in both feedback paths in opposite phase | vn_1meg_nv, vn_10k_nv, referred to the differential input |
| pz | open loop, the inputs driven in opposite phase about vicm | the poles below 10 GHz in Hz, no row |
| cmloop | a command bench that cuts each CMFB control net at its driver, in unity feedback and driven at vicm | one pm_deg a loop and set-up |

- The loop bench combines a voltage and a current injection after Middlebrook, T = (Tv Ti - 1) /
  (Tv + Ti + 2), multiplied out so that an ideal driver or load divides by nothing. Driving both
  paths in opposite phase excites the differential loop alone.
- cmloop finds the control net and all its pieces, moves every terminal of the devices whose drain
  or source sits on it (the driver) to a new node, and checks the counts of driver and load
  terminals against the schematic's (design review, R11). For cmfb1 the driver is MD and the
  reference sides of the sense pairs, the loads the ten M3 gates. For vbff the driver is MDB and
  MQB, the loads the two Rc ends.
- The noise bench runs in unity feedback because the open-loop operating point failed to
  converge at ss -40 C, where the res_xhigh_po model's voltage term overflowed in a Newton step.
  An open-loop run at tt 27 C gave 7.31 and 25.93 nV/rtHz against 7.30 and 25.95 in unity
  feedback.
- On the design before the input pair moved to gm/ID 18, ngspice's .pz gave plausible poles at
  13 of the 15 points. At ff 125 C and sf 125 C its search ended at the iteration limit and left
  poles between 1 and 30 kHz that no AC run shows. On the committed design every point gives
  its lowest pole between 280 and 415 kHz, with no pole left below it. At every point its zero search leaves its decade seeds
  behind, so the bench prints no zeros where ngspice gave up, and no point gives zeros now. The pz bench starts its operating point at VOCM with a nodeset, since no row
  reads it and the start-up bench looks for the dead state.

Each bench was first run on macromodels of ideal elements whose answer is worked by hand in the
tests: a single-pole, a two-pole and a current-output amplifier for loop (the last fails when
the current injection's sign is flipped), two input resistors of known 4kTR for noise, two poles
and a zero for pz, and two common-mode loops of unequal margin, in both orders, for cmloop.

`fescue-sizer sim ffota --corners tt,ss,ff,sf,fs --mc 30 --seed 7` (210 runs on the schematic
with the ffbias schematic, 6 min 13 s on two cores) gives, from build/sim/ffota/summary.md:

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| DC gain | at least 50 dB | 50.7 dB | fs 125 C | 56.7 dB |
| Gain at 10 MHz | at least 28 dB | 27.3 dB, missed | ss 125 C | 29.8 dB |
| Unity-gain frequency | at least 300 MHz | 348 MHz | ss 125 C | 522 MHz |
| Phase margin | at least 55 degrees | 90.7 degrees | sf 125 C | 91.5 degrees |
| Noise at 1 MHz | at most 15 nV/rtHz | 8.1 nV/rtHz | ss 125 C | 4.9 nV/rtHz |
| Noise at 10 kHz | at most 60 nV/rtHz | 20.7 nV/rtHz | sf 125 C | 14.3 nV/rtHz |
| CMFB phase margin, each loop | at least 45 degrees | 56.5 degrees | ff 27 C, CMFB1 | |
| Supply current | at most 3 mA | 1.26 mA | ff 125 C | 0.64 mA |
| Start from the ramp or the dead state | at most 20 us | 3.76 us | fs -40 C, ramp | 0.06 us |
| Offset sigma, 30 samples at tt, seed 7 | at most 2 mV | 1.47 mV | | |
| CMRR at 1 MHz, every sample | at least 60 dB | 73.6 dB | | mean 82.4 dB |
| PSRR at 1 MHz, every sample | at least 50 dB | 83.2 dB | | mean 93.3 dB |

- The DC gain is least at fs 125 C, where x1 sits highest (1.43 V) and M3 keeps the least room.
- The gain at 10 MHz is under 28 dB at 3 of the 15 points, worst at ss 125 C. It stays listed on
  signoff/pending with its figure, for the closing of the schematic over corners.
- The worst unity-gain frequency, 348 MHz at ss 125 C, leaves 16 % over the row.

At tt 27 C the loop bench gives 56.6 dB, 28.8 dB at 10 MHz, 423 MHz and 91.0 degrees, against the
closure loop's A0 of 678 V/V (56.6 dB) and fu = Gmc / (2 pi CL_eff) of 487 MHz.

- The unity-gain frequency is 13 % under Gmc / CL_eff, because Cc drives M7's gate through a
  divider with M7's own Cgg and the gate's other parasitics (1 pF against about 0.2 pF), which
  leaves about 0.84 of the feedforward at gff. The closure loop counts that Cgg in CL_eff but not
  in the feedforward gain.
- The pz bench finds poles at 320 kHz, 725 kHz, 3.7 MHz, 16.6 MHz, 20.1 MHz and near 30 MHz at
  tt 27 C. fpo (719 kHz in the closure loop) and the Rc Cc pole (718 kHz) fall together at
  725 kHz. fpL is 18.6 MHz in the closure loop against 16.6 MHz here, 11 % lower. No zero is
  printed, so the doublets cannot be paired from this bench, and the poles at 320 kHz and
  3.7 MHz are not explained yet.

## Mismatch and step benches

The mismatch rows run at tt with 30 samples, in unity feedback with IBIAS from ffbias.

| Bench | Set-up | Figure |
|---|---|---|
| cmrr | a differential and a common-mode source in both feedback paths, one AC run each | cmrr_1meg_db, the differential output of the first over that of the second |
| psrr | a differential source in both feedback paths, and the one supply of both cells | psrr_1meg_db |
| offset | the operating point | vos_mv, the differential output, within 0.2 % of the input offset at 50 dB of gain |
| step | a 100 mV differential step in both feedback paths at 100 ns, held for 2 us | overshoot_pct, settle1_ns, settle01_ns, slew_v_us, no row |

- Both sources of the cmrr bench reach the inputs through the same loop, so the loop's (1 + T)
  cancels in the ratio and the figure is the open loop's CMRR. The same holds for the supply in
  the psrr bench.
- The mismatch benches start their operating point with the outputs at VOCM. Without it one
  sample of signoff's draw failed to converge, where res_xhigh_po's voltage term overflowed.
- The step bench resolves its run to 50 ps. At 1 ns the overshoot of a known second-order loop
  read 10.4 % against 8.8 % worked in scipy.

Over the three draws of 30 samples on the schematic with the ffbias schematic:

| Draw | Offset sigma | Least CMRR | Least PSRR |
|---|---|---|---|
| signoff's own, as `signoff run` judges it | 1.71 mV | 73.9 dB | 82.8 dB |
| seed 7 | 1.47 mV | 73.6 dB | 83.2 dB |
| seed 11 | 1.76 mV | 71.3 dB | 83.2 dB |

`signoff run signoff/ffota.toml`, with the extracted ffbias, gives 1.66 mV, 75.9 dB and 83.7 dB
over its own draw.

The step at the 15 points of the sim run shows no overshoot. 1 % settling takes 9.8 to 13.7 ns
and 0.1 % settling 24 to 77 ns, longest at fs 125 C, where the doublet near fpo leaves its slow
tail. The steepest slope of the 100 mV step is 303 to 364 V/us.

Each bench was first run on macromodels with planted asymmetry: a gm mismatch of 0.1 % in both
signs and of 1 % for cmrr, a supply transconductance of both signs for psrr, an input offset of
+1 and -2 mV for offset, and a first-order and a second-order loop for step, whose settling and
overshoot a scipy step response of the same transfer function gives.

The datasheet's input capacitance and output swing come from two benches without a row, in
`signoff sim signoff/ffota.toml swing pz --schematic --at temp=-40,27,125`:

- The pz bench also runs AC at 1 MHz and prints cin_ff, the current that each input draws under
  the open-loop differential drive. It reads 4.8 to 7.0 pF. The input pair's gate is only about
  0.16 pF of it: open loop at 1 MHz the outputs swing about 40 times the input, and Cc carries
  that through M7's gate-drain capacitance and M1's Miller part to the inputs. In unity
  feedback the inputs see far less.
- The swing bench ramps the differential drive in unity feedback from 0 to 3.4 V over 40 us and
  prints swing_v, the differential output at which the output trails the drive by 1 %. It reads
  1.67 V at fs 125 C to 1.79 V at sf -40 C, each output within about 60 mV of its rail. A dc
  sweep of the same drive lost convergence at several points, where res_xhigh_po's voltage term
  overflowed, so the bench ramps in a transient.
- Both were first run on known models: 200 and 500 fF at each input, and outputs limited to
  1.0 and 1.4 V by a tanh, whose 1 % point the test works out by bisection.

## The Gmc fault

The fault `gmc_width_quartered` writes M7P and M7N at a quarter of their width after the closure
loop. M5 still sets the branch current and CMFB2 moves vbff to carry it, so M7 runs at a higher
gm/ID rather than a quarter of its gm. In `signoff run` the unity-gain frequency falls to 148.2 to
384.1 MHz over the 15 points, 12 of them under 300 MHz, against 349 to 523 MHz unquartered, and
the fault is caught on spec:ugf (design review, R9).
