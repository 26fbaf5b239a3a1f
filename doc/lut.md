# Device tables

## Design

A device table holds one transistor's small-signal figures over its bias, length and
temperature, at one process corner, so that sizing can pick a gm/ID and an L and read W, gm/gds,
the capacitances and the noise without a simulation. We write one table per device and corner
into `build/lut/DEVICE-CORNER.npz`.

| Quantity | Unit | What it is |
|---|---|---|
| id_w | A/um | drain current over the finger width |
| gm, gds, gmb | S | BSIM4's gm, gds and gmbs |
| cgg | F | BSIM4's intrinsic cgg plus the gate-source, gate-drain and gate-bulk overlaps |
| cgs, cgd | F | the intrinsic transcapacitance's magnitude plus its overlap |
| cdd | F | the intrinsic cdd plus the gate-drain overlap and the drain junction |
| vth, vdsat | V | BSIM4's vth and vdsat |
| noise_10k, noise_1meg | A^2/Hz | the drain noise current density, thermal and flicker |

- Every device sits in one finger of W = 10 um, in the kit's widest bin (7 um and up), with
  0.29 um of diffusion on each side for its junction areas and perimeters. The sized devices
  use fingers from the same bin, and the lookup scales gm, gds, gmb, the capacitances and the
  noise by W over 10 um.
- Voltages are magnitudes for both types. The PMOS deck applies them with the opposite sign,
  and its table reads like the NMOS one.
- The grids are in `spec/lut.toml`.

| Axis | Full grid | Points |
|---|---|---|
| Temperature | -40, 27, 125 C | 3 |
| L | 0.15 to 8 um | 13 |
| VGS | 0 to 1.8 V, 25 mV steps | 73 |
| VDS | 0 to 1.8 V, 50 mV steps | 37 |
| VSB | 0 to 0.8 V, 0.2 V steps | 5 |
| Noise VGS | 0.2 to 1.8 V, 0.1 V steps, at VSB = 0 | 17 |
| Noise VDS | 0.3, 0.9 and 1.5 V | 3 |

The devices are nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, and the corners tt, ss,
ff, sf and fs.

## Normal operation

`fescue-sizer lut --device nfet_01v8 --corner ss` renders the Jinja2 deck
`src/fescue_sizer/lut/templates/sweep.sp.j2` into a new folder under `build/lut/run/` and runs
one ngspice process on it with one thread. The folder's name starts with the device and corner
and ends with a random part, so two runs never share one.

- The process loads the kit's `libs.tech/combined/sky130.lib.spice` once, at the corner's
  section.
- For each temperature and L the control block sets L with `alterparam` and then `reset`, which
  re-selects the kit's bin. A plain `alter` of l aborts the run.
- `reset` puts the temperature back to 27 C, so the block sets `option temp` after it.
- For each VSB it runs one DC sweep of VGS inside VDS and appends the device parameters to
  `dc.raw`.
- Then it runs a `.noise` at 10 kHz and 1 MHz at each point of the coarser noise grid and
  appends the spectrum to `noise.raw`.

We read both raw files with spicelib's RawRead. The number of plots and of points in each must
match the grid, so a file cut short stops the command. The table is written under a temporary
name and renamed at the end, so a failed run leaves no table.

The drain noise goes through a 1 ohm sense resistor with `noisy=0` to the drain source. Across
1 ohm the output noise voltage in V/rtHz equals the drain noise current in A/rtHz. The
resistor's own thermal noise would be about 30 times the device's, which is why it is marked
noiseless.

`--device all --corner all --jobs N` runs the device and corner pairs on N workers, each in its
own run folder. N defaults to the cores this process may use.

## Runs that meet each other or stop

- A run takes a lock on each table it writes (a hidden `.NAME.npz.lock` beside it) before any
  ngspice starts. A second run of the same table into the same folder stops at once and names
  the table. Runs into two `--out` folders go ahead together.
- A run folder is removed once its table is written. A failed run keeps it, because the message
  names its ngspice log.
- Ctrl-C, TERM or HUP ends every ngspice child, removes the run folders of the runs under way,
  writes no table after the signal and exits with 128 plus the signal's number. A table that
  was renamed into place before the signal stays, because it is whole.
- A missing ngspice stops the command before any folder is made.

## Lookup

Each table records its device and corner, and every load compares them with what was asked
for, so a file copied under another corner's name stops the command. A load also refuses axes
that do not rise and values that are not finite.

`fescue_sizer.lut.table.Table` interpolates any quantity linearly in temperature, log L, VGS,
VDS and VSB (scipy's RegularGridInterpolator). A point outside the grid stops with the axis and
its range, because the table never extrapolates.

- `vgs_for("gm_id", target, ...)` and `vgs_for("id_w", target, ...)` invert to VGS on the
  strong-inversion side of the gm/ID peak, where both curves are monotonic. Two made-up tables
  with the peak at 0.4 and at 1.0 V, where the target is met on both sides, check that the
  strong side is taken.
- `gm_id`, `gm_gds` and `ft` (gm over 2 pi cgg) follow from the stored quantities.
- `fescue-sizer lookup --device nfet_01v8 --corner ss --l 0.5 --vgs 0.7` prints VGS, id/W,
  gm/ID, gm/gds, Cgg/W, fT, VTH and VDSAT with their units. `--gm-id 15` in place of `--vgs`
  inverts first.

`fescue-sizer hand` reads the tables for the OTA's input device (`doc/ffota.md`).

## Checks against fresh simulations

`tests/test_lut.py` compares the committed coarse table `tests/cases/nfet_01v8_lvt-tt.npz`,
written by `fescue-sizer lut --device nfet_01v8_lvt --corner tt --grid coarse --out tests/cases`,
with one fresh ngspice run. Both sizes are off the grid in W, L, VGS, VDS and VSB. The figures
below are from the pytest run of this step.

| Figure | Point (W/L um, VGS, VDS, VSB V) | Table | Fresh run | Difference |
|---|---|---|---|---|
| gm, op | 7.3/0.63, 0.62, 0.85, 0.3 | 255.0 uS | 245.2 uS | +4.0 % |
| gm, op | 23.5/1.7, 0.55, 1.1, 0.5 | 117.9 uS | 110.8 uS | +6.4 % |
| Cgg, AC on the gate at 1 MHz | 7.3/0.63, 0.62, 0.85, 0.3 | 26.7 fF | 25.3 fF | +5.5 % |
| Cgd, AC on the drain at 1 MHz | same | 1.859 fF | 1.854 fF | +0.3 % |
| Cdd, AC on the drain at 1 MHz | same | 4.487 fF | 4.475 fF | +0.3 % |
| Drain noise at 1 MHz, through a 10 kOhm load | 7.3/0.63, 0.6, 0.9, 0 | 9.99e-24 A^2/Hz | 9.91e-24 A^2/Hz | +0.9 % |

- The tolerance is 10 %. Most of the gm difference is the linear interpolation on the coarse
  grid (VGS in 50 mV steps, L at 0.5 and 1 um).
- The same run with VSB applied forwards gives gm 2.3 and 6.2 times larger, and a table off by
  a factor of 2 misses too, so the tolerance catches both. The tests say so for each point.
- The noise run reads the drain through a different load (10 kOhm with a 1 kH choke to the
  supply) and divides by its impedance from an AC run. A density stored as an amplitude would
  be orders of magnitude off.

## Speed

| Run | Tables | Seconds each | Wall time |
|---|---|---|---|
| `make benchmark`, nfet_01v8 tt, one core (taskset) | 1 | 30.8 | 31 s |
| `fescue-sizer lut --device all --corner all --jobs 4` on four cores | 20 | 24 to 40 | 170 s |

Each table is one model load, 526,695 DC points and 1,989 noise points, within the 60 s budget
per device and corner on one core. The pfet_01v8_lvt tables hold 405,150 and 1,530, because its
bins start at L = 0.35 um.

CI builds only the tables that sizing reads, nfet_01v8_lvt at five corners (the Makefile's
`tables` target).

## Sizes without a model

The kit bins each device in L and W. A grid length that no bin covers at W = 10 um is left out
of the table and named in the command's output. Of the four devices only pfet_01v8_lvt loses
lengths: 0.15, 0.18 and 0.25 um.

## Resistor temperature coefficients

`python -m fescue_sizer.lut.resistors` reads tc1, tc2 and tnom of the res_high_po and
res_xhigh_po bodies from the kit's model files and runs ngspice on a 0.69 x 10 um segment of
each at -40, 27 and 125 C. The figures are R(T) over R(27 C), from that command and
`tests/test_resistors.py`.

| Device | Declared tc1, tc2, tnom | -40 C declared, ngspice | 125 C declared, ngspice | Agrees within 1 % |
|---|---|---|---|---|
| res_high_po | 5.14e-4 /K, 1.22e-6 /K2, 30 C | 0.9715, 0.9737 | 1.0615, 1.0567 | yes |
| res_xhigh_po | -2.47e-3 /K, 2.7e-6 /K2, 25 C | 1.1778, 0.9998 | 0.7839, 0.9990 | no |

- res_high_po's head has no coefficient in the kit and is about 8 % of the segment, which is
  why the segment sits up to 0.5 % inside the body's declared ratio.
- res_xhigh_po's body value reads a node voltage, so ngspice turns it into a behavioural source,
  and that source drops tc1 and tc2 (design review, finding R3). The test stays in as a strict
  xfail and the listed miss `misses:res_xhigh_po_tc`.
- `fescue-sizer hand` takes the declared coefficient of res_xhigh_po from here for Rc Cc over
  temperature.
- A card that names no tnom reads at 27 C, as in ngspice. A test copies the kit with a large
  tc2 on the res_high_po card and runs ngspice with no tnom, with tnom 27 and with tnom 25. The
  first two give the same ratios, and tnom 25 moves the 125 C ratio by 1.8 %.
