# ffbias, the bias cell

## Design

ffbias is a beta multiplier (constant-gm reference) with a start-up branch. It sources IBIAS,
20 uA nominal, into the OTA's NMOS diode. The netlist cells/ffbias.spice is written by
src/fescue_sizer/cells/ffbias.py from spec/ffbias.toml. A device of more than one unit is
repeated as separate instances, never given `m=`.

| Device | Type | W/L (um) | Units | Drain, gate, source | Role |
|---|---|---|---|---|---|
| M1 | nfet_01v8 | 5/1 | 1 | nbias, nbias, VSS | diode side of the pair |
| M2 | nfet_01v8 | 5/1 | 8 (K) | pbias, nbias, rtop | wide side of the pair |
| R1 | res_high_po_0p69 | l = 19.5 | 1 | rtop to VSS | sets the current |
| M3 | pfet_01v8_lvt | 4/2 | 1 | nbias, pbias, VDD | feeds M1 |
| M4 | pfet_01v8_lvt | 4/2 | 1 | pbias, pbias, VDD | mirror diode |
| M5 | pfet_01v8_lvt | 4/2 | 2 | IBIAS, pbias, VDD | output, twice the branch current |
| MS1 | nfet_01v8 | 2/0.5 | 1 | kick, nbias, VSS | senses that the cell runs |
| MS2 | pfet_01v8 | 1/20 | 1 | kick, nbias, VDD | long weak pull-up of kick |
| MS3 | nfet_01v8 | 0.5/2 | 1 | pbias, kick, nbias | injects current while kick is high |

NMOS bodies are on VSS and PMOS bodies on VDD. M3 and M4 force equal currents into M1 and M2,
and M2, eight times wider than M1, needs less gate drive for the same current. The difference in
gate-source voltage stands across R1, and that fixes the branch current. M5 copies it twice, so
IBIAS is twice the branch current.

## Ports

| Port | Use |
|---|---|
| VDD | 1.8 V supply |
| VSS | ground |
| IBIAS | output current, sourced into the OTA's NMOS diode, which holds the pin between 0.5 and 0.9 V |

| Internal net | What it is |
|---|---|
| nbias | gates of M1 and M2, and of MS1 and MS2 |
| pbias | gates of the PMOS mirror |
| rtop | sources of M2 and the top of R1 |
| kick | gate of the inject device MS3 |

The internal nets are labelled on metal 3 in the layout's top cell, so that a bench can probe
them on the extracted netlist as it does on the schematic.

## Normal operation

### The current equation

With equal currents I in M1 and M2 and R1 from rtop to VSS, the loop gives
VGS1 = VGS2 + I R. In strong inversion, with beta = mu Cox W/L of one unit,

    I = 2 / (beta R^2) * (1 - 1/sqrt(K))^2        gm1 = 2 (1 - 1/sqrt(K)) / R

In weak inversion the drain current is exponential in VGS, and

    I = n Ut ln(K) / R

for a pair whose sources sit on their bodies. M2's body is on VSS here, so its source voltage
I R acts through the body as well and the factor n drops out, giving I = Ut ln(K) / R. In both
limits gm is set by R alone, which is the point of the cell. The OTA's unity-gain frequency is
Gmc / CL (the article "Design of a two-stage op amp with Gm feedforward compensation", section
5.1), so a Gmc mirrored from this cell holds fu steady over temperature.

### K = 8 and moderate inversion

- With K = 8, (1 - 1/sqrt(K)) is 0.65 against 0.5 for K = 4, so more of the pair's gate drive
  stands across R1. A few millivolts of offset in the pair is then a smaller share of that
  voltage. A one-off schematic run at tt 27 C read 97 mV on rtop, against Ut ln 8 = 54 mV
  (hand figure) for a pair in weak inversion.
- At about 10 uA a branch, M1 (5/1) runs in moderate inversion and each M2 unit at an eighth of
  its current density, nearer weak inversion. There the current law moves from 1/(mu R^2)
  towards Ut/R, and the rise of IBIAS from tt 27 C to ff 125 C falls from the 2.2 of a K = 4
  strong-inversion cell towards 1.6 (design review, finding R2).
- nbias sits at 0.70 V at tt 27 C, and between 0.645 V (sf, 125 C) and 0.754 V (fs, -40 C)
  over the iout run below.
- L = 1 um keeps the pair's threshold away from short-channel effects, since M1 and M2 see
  different drain voltages.
- M2 is eight copies of M1, so the pair matches by construction and lays out as equal units.

### The resistor

R1 is res_high_po_0p69, l = 19.5 um. ngspice applies this device's temperature coefficient. It
does not apply one to res_xhigh_po, whose value is an expression, so an xhigh_po bias resistor
would be flat in simulation and far off in silicon (design review, finding R3). A one-off
schematic run read R1 at 9.71 kOhm at tt 27 C, 9.44 kOhm at -40 C and 10.28 kOhm at 125 C, and
at 27 C 10.88 kOhm at ss (res high) and 8.42 kOhm at ff (res low).

### The mirror

The PMOS mirror is pfet_01v8_lvt at L = 2 um. The long channel keeps IBIAS steady against the
pin voltage. In the iout run below IBIAS moves by 1.3 % between vload 0.5 and 0.9 V at tt 27 C.
The low threshold keeps the mirror's VSG, the drop from VDD to pbias, between 0.75 and 1.05 V
in that run, so M2's drain stays well above its source.

### Start-up

The loop also balances with no current at all, nbias at VSS and pbias at VDD.

- In that state nbias is low, so MS1 is off and MS2 pulls kick up to VDD.
- MS3 then conducts from pbias into nbias, which pulls pbias down and nbias up. The mirror and
  the pair turn on, and the loop carries itself to its operating point.
- Once the cell runs, nbias at about 0.7 V turns MS1 on. MS1 (2/0.5) outdrives the long MS2
  (1/20) and holds kick near VSS, which turns MS3 off.
- What stays is MS2's current through MS1. A one-off schematic operating-point run read it at
  2.5 nA (ss, -40 C) to 151 nA (ff, 125 C), with kick below 2.3 mV and MS3 below 1 pA.

## Results

The schematic figures come from `signoff sim signoff/ffbias.toml iout --schematic` and
`signoff sim signoff/ffbias.toml startup --schematic`. The extracted figures come from
`signoff run signoff/ffbias.toml` in the clean-clone CI run of this step (`bash .ci/run`, held to
two cores), on the netlist that Magic extracts with R and C from `build/gds/ffbias.gds`. Both
cover all five corners (tt, ss with res high, ff with res low, sf, fs), each at -40, 27 and
125 C and at vload 0.5 and 0.9 V, 30 runs a bench.

| Row or figure | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| IBIAS, typical | 20 uA nominal | 20.1 uA | | tt, 27 C |
| Current spread | 16 to 24 uA | 14.78 to 28.6 uA | 14.82 to 28.75 uA, missed | high at ff 125 C vload 0.5 V |
| IBIAS ratio, ff 125 C over tt 27 C | none (finding R2 plans for 1.6 to 2.2) | 1.42 | | |
| Bias supply current, IBIAS excluded | at most 150 uA | at most 28.5 uA | at most 28.6 uA, met | ff, 125 C, vload 0.5 V |
| Starts, from the ramp and from the dead state | at most 10 us | at most 0.099 us | at most 0.061 us, met | fs, 27 C, vload 0.9 V |
| Start-up time, the same starts | at most 1 us | at most 0.099 us | at most 0.061 us, met | fs, 27 C, vload 0.9 V |
| Start-up branch static current | none | 2.5 to 151 nA (one-off run) | | ff, 125 C |

The start rows hold 60 values at 30 points, one start from the 1 us supply ramp and one from
the dead state. The schematic starts come from `signoff sim signoff/ffbias.toml startup
--schematic` after the bench gained the second start; the rest of the schematic column is the
earlier run. The extracted figures of the start rows come from `signoff run signoff/ffbias.toml`
after the same change.

The one-off runs named above used decks that read device currents and the resistor on its own.
They were run once on the schematic and are not kept in benches/, because a deck that a row
names must print only currents and net voltages (design review, finding R5).

The extracted cell starts faster than the schematic. We read this as the wiring's capacitance
from the supply to nbias and pbias helping the ramp to kick the loop; no run has isolated it.

The crossing of passives against transistors (res high with fast devices, res low with slow
ones) has not been run. The corners set res with the process, so slow and cold and fast and hot
are inside the runs above.

## Layout

`fescue-sizer layout ffbias` writes `layout/ffbias.tcl` from `src/fescue_sizer/layout/ffbias.py`
and runs Magic on it. The kit's device generators draw every transistor and R1 as one-finger
cells without their own rings. Placement, wiring and rings are ours.

| Region | Contents |
|---|---|
| NMOS row | dummy, four M2 units, M1, four M2 units, dummy, then MS1 and MS3 |
| Below the NMOS row | R1, laid flat |
| P-tap ring | round the NMOS row and R1, tied to VSS |
| N-well with n-tap ring | MS2 on its own row, then dummy, M5, M3, M4, M5, dummy, tied to VDD |
| Right of the rings | metal 3 risers for rtop, kick, pbias and nbias |

- M1 sits at the centre of the K pair with four M2 units on each side, so the centroids of M1
  and M2 coincide. Every unit has its source on the left, so all units share one orientation.
- The dummies have their gates, sources and drains on the row's rail.
- Each row carries its nets on horizontal metal 2 tracks over the devices, one via on each
  source or drain stripe. Gates of the row's main net join on a metal 1 strip above the row.
- VDD, VSS and IBIAS are labelled ports on metal in the top cell. nbias, pbias, kick and rtop are
  labelled on their risers, so a bench probes them on the extracted netlist.

In the clean-clone CI run, DRC (Magic and KLayout) and LVS (Magic and netgen, 17 devices, 3
ports) passed and the area was 862 um2.

## The current spread row

The stretch row asks for IBIAS between 16 and 24 uA at every corner and temperature, a
max-to-min ratio of 1.5. The schematic gives 1.94, from 14.78 uA at ss -40 C to 28.6 uA at ff
125 C.

### What moves IBIAS

From the two current laws, for small changes,

    strong inversion   dI/I = -dmu/mu - 2 dR/R
    weak inversion     dI/I =  dT/T   -   dR/R

- Mobility falls with temperature, about as T^-1.5, so in strong inversion IBIAS rises as
  T^1.5 at a fixed R. In weak inversion it rises as T through Ut.
- R1 rises with temperature, which takes back part of that rise, twice over in strong inversion.
- R1's process spread enters squared in strong inversion and linearly in weak inversion.
  Mobility's own process spread adds to it in strong inversion.

A constant-gm cell holds gm = f(R), not the current. In strong inversion I = gm^2 / (2 beta),
which grows as mobility falls, and in weak inversion I = n Ut gm, which grows with T. So IBIAS
must rise with temperature, and holding IBIAS flat would make gm drift instead.

### Hand estimate

We take T from 233 K to 398 K (a factor of 1.71) and R1 from the one-off resistor run above.
These are hand estimates from the ideal laws.

| Case | Strong inversion | Weak inversion |
|---|---|---|
| Temperature alone, tt, R1 rising by 1.089 from -40 to 125 C | 1.71^1.5 / 1.089^2 = 1.88 | 1.71 / 1.089 = 1.57 |
| ss -40 C against ff 125 C, R1 10.58 against 8.91 kOhm | 2.23 x 1.187^2 = 3.14 | 1.71 x 1.187 = 2.03 |
| R1's process spread alone at 27 C, 10.88 against 8.42 kOhm | 1.29^2 = 1.67 | 1.29 |

Against a window of 1.5, temperature alone uses all of it in either limit, and the resistor's
process spread alone uses most of it. Together they give 2.03 to 3.14.

The estimates leave out M2's body effect, the mirror's unequal drain voltages and the kit's own
temperature laws, so they show the size of each term rather than predict the figure. The
schematic spread over temperature at tt is 1.40 (17.1 to 23.9 uA, inside the row), smaller than
either estimate. Over all corners it is 1.94, near the weak-inversion estimate. Five of the
seven misses are at ss and ff, where R1 sits at its ends. The other two are fs at 125 C, just
over 24 uA.

### What would reduce it

None of these fits in this cell.

- A trimmed resistor, which removes R1's process spread. It needs trim bits and a test step.
- A current derived from a bandgap voltage across a resistor. It removes the temperature term,
  keeps R1's spread unless the resistor is trimmed too, and gives up the constant gm.
- A zero-TC resistor made of two types with opposite coefficients. The negative one in this kit
  is res_xhigh_po, whose coefficient ngspice drops (finding R3), so the combination could not be
  simulated as built.

The specification lets a stretch row stand unmet at a release only after the analysis and three
recorded attempts show it out of reach. We made the three attempts on the schematic, each with R1
retuned for 20 uA at tt 27 C and vload 0.7 V, and each run at all 30 points of the row with
`signoff sim signoff/ffbias.toml iout startup --schematic`. `signoff run` has no schematic
switch, so these runs use `signoff sim`, which judges the same rows. The operating points quoted
(gm/Id, the voltage on rtop) come from single ngspice op runs on decks copied from the bench's
run folders, which are not kept. The committed design is unchanged by the attempts.

### Attempt 1, deep weak inversion

In weak inversion IBIAS follows Ut ln(K) / R. R1's process spread then enters once rather than
squared, and the devices' mobility spread drops out. We raised K to 16, took L to 2 um against
the pair's unequal drain voltages, and widened the units in three steps to W = 20, 40 and 100 um.
Each step moved the same way. The spread over temperature at tt rose from 1.46 to 1.54, and the
spread over corners at 27 C fell from 1.34 to 1.32. The max-to-min ratio stayed near 2.0 (2.00,
1.99, 2.01) with 10 points outside each time. The recorded attempt is the widest step,
W/L = 100/2, K = 16, R1 l = 19.38 um. At tt 27 C M1 runs at gm/Id = 22 /V and each M2 unit at
25 /V, against 13.8 and 21 in the current design, and rtop sits at 96 mV against
Ut ln 16 = 72 mV. The pair is therefore near the weak-inversion limit, not fully in it. The tt
spread over temperature of 1.54 is close to the hand law's 1.57. The cost is a pair of 3400 um2
of gate and a start-up that slows to 0.50 us.

### Attempt 2, strong inversion

For comparison we took the pair into strong inversion with K = 4 and W/L = 2/4, where IBIAS
follows 2 (1 - 1/sqrt K)^2 / (beta R^2). R1 had to grow to 36.40 um. At tt 27 C M1 runs at
gm/Id = 4.5 /V and rtop at 175 mV. The spread over temperature at tt became 1.91, close to the
hand figure of 1.88, and the spread over corners at 27 C 1.63, near R1's squared ratio of 1.67.
The max-to-min ratio is 3.08 with 18 of 30 points outside. It is the worst of the three, as
expected.

### Attempt 3, a narrower resistor

The mirror is not where the spread comes from. In the current design M3 and M4 differ by 0.7 %
at tt 27 C and 1.2 % at ff 125 C, and vload moves IBIAS by at most 1.6 %. Those together are a
few percent of a ratio of 1.94. R1's corner spread is the larger lever, so we changed R1's width.
In the kit's models every res_high_po width shares one body sheet spread (+45 and -48 Ohm/sq on
325) and one head spread (12.5 %). The ss and ff corners also move the poly CD by 5.5 nm, which
widens R1 at ss (res high) and narrows it at ff (res low), against the sheet shift. A narrower
resistor feels that CD shift more. From the model file we computed R1's ratio between ss and ff
at 1.29 for res_high_po_0p69 and 1.25 for res_high_po_0p35. So we kept the current pair and
mirror, the best inversion level of the three runs, and drew R1 as res_high_po_0p35 of
l = 8.80 um. The spread over corners at 27 C fell from 1.39 to 1.33, and the max-to-min ratio
from 1.94 to 1.86, with 6 points outside. The gain rests on the kit pairing the CD shift with
the FET corner, not on a smaller sheet spread. The narrower body also doubles R1's modelled
mismatch sigma (from about 0.6 % to 1.2 %), and the layout generator holds the head and pad
offsets of the 0p69 device only.

### Attempts compared

All runs on the schematic. Min and max are over the 30 points of `current_spread`.

| Design | Pair W/L (um), K | Mirror W/L (um) | R1 | R1 l (um) | IBIAS tt 27 C | Min IBIAS, where | Max IBIAS, where | Max/min | Outside 16..24 | ff 125 C / tt 27 C | starts (worst) | bias_supply_current (worst) | Device area |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Baseline, current design | 5/1, 8 | 4/2 lvt | res_high_po_0p69 | 19.50 | 20.02 uA | 14.78 uA, ss -40 C 0.9 V | 28.65 uA, ff 125 C 0.5 V | 1.94 | 7 | 1.42 | met, 0.058 us | met, 28.5 uA | 113 um2 |
| 1, deep weak inversion | 100/2, 16 | 4/2 lvt | res_high_po_0p69 | 19.38 | 20.00 uA | 14.41 uA, ss -40 C 0.9 V | 28.99 uA, ff 125 C 0.5 V | 2.01 | 10 | 1.44 | met, 0.50 us | met, 29.1 uA | 3470 um2, x31 |
| 2, strong inversion | 2/4, 4 | 4/2 lvt | res_high_po_0p69 | 36.40 | 19.99 uA | 11.88 uA, ss -40 C 0.9 V | 36.57 uA, ff 125 C 0.5 V | 3.08 | 18 | 1.82 | met, 0.62 us | met, 35.5 uA | 119 um2, x1.06 |
| 3, res_high_po_0p35 | 5/1, 8 | 4/2 lvt | res_high_po_0p35 | 8.80 | 20.00 uA | 15.05 uA, ss -40 C 0.9 V | 28.03 uA, ff 125 C 0.5 V | 1.86 | 6 | 1.39 | met, 0.056 us | met, 27.9 uA | 102 um2, x0.91 |

The start-up branch is unchanged in all four (MS1 2/0.5, MS2 1/20, MS3 0.5/2), and M5 is two
units throughout. IBIAS at tt 27 C is read at vload 0.7 V.

### What the attempts show

We split each ratio into a temperature term, tt from -40 to 125 C at vload 0.5 V, and a process
term, ff over ss at 27 C and vload 0.5 V. Their product comes within 2 % of the full ratio.

| Design | Temperature term | Process term | Product | Max/min |
|---|---|---|---|---|
| Baseline | 1.38 | 1.39 | 1.91 | 1.94 |
| 1, deep weak inversion | 1.54 | 1.32 | 2.04 | 2.01 |
| 2, strong inversion | 1.91 | 1.63 | 3.11 | 3.08 |
| 3, res_high_po_0p35 | 1.38 | 1.33 | 1.83 | 1.86 |

- The two terms trade against each other through the inversion level. Weak inversion shrinks
  the process term towards R1's own ratio and grows the temperature term towards T/R. Strong
  inversion grows both. The current moderate-inversion pair has the smallest temperature term
  of the three levels we ran.
- At the best point, attempt 3, temperature is the larger term (1.38 against 1.33). In the
  current design the two are equal. Neither alone uses up the window of 1.5, but their product
  does.
- R1's process spread sets a floor near 1.25 to 1.29 on the process term. With that floor the
  temperature term would have to fall to about 1.18 for the product to fit 1.5. No inversion
  level we ran came below 1.38, and res_high_po's coefficient is the same at every width.
- The output mirror adds 1.6 % through vload, and the pair's mirror mismatch less. They are not
  what keeps the row out.

Within a beta multiplier with one res_high_po resistor, the row is out of reach on these runs.
Attempt 3 is the best figure, 1.86 with 6 points outside, against 1.94 and 7 now. The remedies
in doc/ffbias.md (trim, a bandgap-derived current) are what would close it.

### Reproducing an attempt

Set the sizes from the table in spec/ffbias.toml, then from the clone's root:

```
.venv/bin/python -m fescue_sizer.cells.ffbias spec/ffbias.toml cells/ffbias.spice
signoff sim signoff/ffbias.toml iout --schematic --corner tt --at temp=27 --at vload=0.7 -j 2 --out build/tune
signoff sim signoff/ffbias.toml iout startup --schematic -j 2
```

The second command is the tuning run, repeated with R1's length adjusted until IBIAS reads
20 uA. The third gives the 30 points and the row verdicts, and leaves them in
build/signoff/ffbias.sim.iout+startup/spec/values.csv.

The row therefore stays on signoff/pending as `ffbias:spec:current_spread`, unmet, with the
extracted figure of the committed design and the best schematic figure of the attempts.

## Start-up branch removed

Our fault for this cell, `startup_removed` in `signoff/ffbias.toml`, patches the schematic and
layout generators to drop MS1 to MS3 and expects the row `starts` to fail. A cell without the
branch can still start in transient, because the supply ramp couples into nbias.

We tried it first on the schematic with `signoff sim signoff/ffbias.toml startup --schematic`,
on copies of the netlist.

| Removed | Result on the schematic |
|---|---|
| MS1, MS2 and MS3 | no start in 5 of 30 runs, all at -40 C (no t_start_us printed), and 16 us at ff -40 C and 13.5 us at sf 27 C, both at vload 0.5 V |
| MS3 only | starts in every run, at most 0.055 us |
| MS1 and MS3, MS2 kept | starts in every run, at most 0.048 us |
| MS2 and MS3, MS1 kept | no start in 5 of 30 runs |

On the extracted netlist, in the faults check of `signoff run signoff/ffbias.toml`, the cell
without MS1 to MS3 started from the ramp at all 30 points, the slowest in 6.63 us, under the
10 us limit, so the ramp alone could not catch the fault.

The start-up bench now also starts a second copy of the cell from the dead state: the supply
already up, and nbias held at VSS and pbias at VDD at t = 0 by `.ic` without `uic`, so that the
extracted pieces of each net are held too (design review, R14). The bench prints nbias at t = 0
(0 V at every extracted point) and each start's own t_start_us, and a start that never settles
prints the run's 20 us (R13). Without MS1 to MS3 the dead-state copy stays at rest, and the fault
now fails spec:starts with 24 of 60 starts over the limit. The listed miss is gone from
`signoff/pending`.

- Two copies in one transient share its time steps. With the trapezoidal rule the held copy's
  current rang by 1.2 % at each 20 ns step until the ramp's breakpoint, and every dead-state
  start read about 1.0 us. The bench integrates with Gear, and the dead-state start at tt 27 C
  fell to 0.042 us.
