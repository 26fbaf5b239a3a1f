Design review
=============

One review of the plan against the specification, made before any design work, found the
cases below. Each finding is a case in which the plan as first written fails, with its fix. The fixes are in the
plan now, and no limit was eased. The last column names the file, test or run that covers the
finding, or the step of the order of work that will cover it (hand, lut, size, sim, the OTA on
the schematic, the OTA layout, the OTA after extraction, views).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In unity feedback each output also drives the opposite input's gate and the Cc branch,
       so a 1 pF CL overstates fu and places the output pole wrongly.
     - serious
     - hand and size use CL_eff (load, own output capacitance, opposite input's Cgg at its worst
       corner, Cc branch, input route). The lvt input pair is the first choice.
     - ``spec/ffota.toml`` lists the five parts of CL_eff, and ``fescue-sizer hand`` sizes Gmc
       and the output pole on their sum, 1.46 pF at this step (``doc/ffota.md``). The input
       device's Cgg is read from the device tables at its drain current, the largest of five
       corners and three temperatures (157 fF at ff -40 C). Tables checked against fresh op, AC
       and noise runs in ``tests/test_lut.py``. The closure loop of ``fescue-sizer size ffota``
       works CL_eff from the simulated devices, 1.84 pF, and predicts 486 MHz at tt 27 C, where
       the loop bench gives 491 MHz. On the schematic the loop bench holds 394 MHz at ss 125 C.
       Pending row ``ffota:spec:ugf`` until the extracted run.
   * - R2
     - A constant-gm IBIAS rises about twice at ff, res low, 125 C, and every OTA current rises
       with it.
     - serious
     - ffbias runs its pair in moderate inversion (K = 8). The OTA current is budgeted at the
       worst IBIAS.
     - For ffbias, the iout bench (``benches/ffbias/iout.sp``) at every corner and temperature.
       ``signoff sim signoff/ffbias.toml iout --schematic`` gives 1.42 from tt 27 C to ff 125 C.
       ``signoff run signoff/ffbias.toml`` gives the extracted figure. ``fescue-sizer hand``
       prints the OTA current at the typical and the worst IBIAS, 0.85 and 1.21 mA, for the
       article's ideal Gmc. ``signoff run signoff/ffota.toml``, with the extracted ffbias, gives
       1.48 mA at ff 125 C on the OTA schematic, where IBIAS is 28.6 uA. Not built: the same row
       on the extracted OTA.
   * - R3
     - ngspice applies no temperature coefficient to res_xhigh_po, so the temperature rows see a
       flat resistor.
     - serious for the bias cell, moderate for Rc
     - ffbias uses res_high_po, and so do the OTA's CMFB2 sense resistors. hand and the crossing
       runs apply the declared coefficient to Rc, and the datasheet says the signed-off rows do
       not see it.
     - For ffbias, R1 is ``sky130_fd_pr__res_high_po_0p69`` in ``spec/ffbias.toml`` and
       ``cells/ffbias.spice`` (reasons in ``doc/ffbias.md``). ``tests/test_resistors.py`` reads
       tc1 and tc2 of both types from the kit and runs ngspice at -40, 27 and 125 C. res_high_po
       agrees within 1 %. res_xhigh_po reads flat (0.9998 and 0.9990 against 1.178 and 0.784),
       kept as a strict xfail and the listed miss ``misses:res_xhigh_po_tc``. ``fescue-sizer
       hand`` takes the declared coefficient from the kit and prints Rc Cc at -40 and 125 C,
       1.17 and 0.78 times Ro1 Co1. ``make crossings`` runs Rc at its declared value: against
       the flat Rc the gain at 10 MHz moves by +0.06 dB at ss -40 C and -0.13 dB at ff 125 C,
       and fu and the phase margin by under 0.1 % (``doc/ffota.md``). Not built: the datasheet
       line (views).
   * - R4
     - The CMFB loops pass through no port, and a common-mode probe in the feedback paths opens
       a third loop through Cc and M7 that reads healthy while CMFB1 oscillates.
     - serious
     - cmloop, a command bench that splits each labelled CMFB control net and inserts a Tian
       probe, one margin a loop.
     - ``fescue_sizer.benches.cmloop`` cuts cmfb1 and vbff at their drivers and probes each loop
       alone. ``tests/test_cmloop.py`` runs it on a macromodel with two loops of hand-worked,
       unequal margins, in both orders. On the schematic every margin is 57.2 degrees or more
       over 60 margins, and 57.8 or more at the crossings. Not built: the comparison with a probe drawn in the schematic, and the
       labels of the control nets (the OTA layout). Pending row
       ``ffota:spec:cmfb_phase_margin`` until the extracted run.
   * - R5
     - A deck that reads ``@m`` device parameters stops on the renumbered extracted netlist and
       voids its row at every corner.
     - serious
     - Decks that a row names print only currents and net voltages. Device margins move to a
       schematic-only bench.
     - For ffbias, ``benches/ffbias/iout.sp`` and ``startup.sp`` read only ``i(Vload)``,
       ``i(Vdd)``, ``v(xdut.nbias)`` and ``v(xdut.pbias)``, and ``signoff run
       signoff/ffbias.toml`` runs them on the extracted netlist. For ffota,
       ``benches/ffota/op.sp`` reads only source currents and net voltages, and its known-answer
       tests in ``tests/test_size.py`` run it on stand-in cells. The margins bench
       (``fescue_sizer.benches.margins``) reads ``@m`` parameters and no row names it. Not built:
       the op deck on a renumbered extracted netlist (the OTA layout).
   * - R6
     - About 255 runs at 60 s each do not fit 60 minutes on 2 cores.
     - serious
     - A budget of 120 core-minutes, planned at 90, with each extracted run under 15 s. CI
       prints its run count and time per run from the first step on.
     - ``make test``, through ``.ci/run``, prints a table of the runs of each signoff folder
       (count, mean seconds for extracted and schematic runs, total) and the wall time. The
       clean-clone run of the lut step, held to 2 cores, made 60 extracted runs at 0.38 s each
       and took 145 s in all. The five nfet_01v8_lvt tables that sizing reads took 12 to 20 s
       each on two workers, and CI builds no other table.
   * - R7
     - Putting CL in place of Co1 in wz2 changes no row, because Gmc from fu already implies
       wz2 = wpL.
     - serious
     - A command fault that runs the hand test on the article's case. hand stops when Gmc from
       fu and Gmc from the zero condition differ by more than 2 %.
     - ``hand.check`` stops past 2 % in either order (``tests/test_hand.py``). The
       ``cl_for_co1`` fault in ``signoff/ffota.toml`` runs the article-case test, which fails with
       31.4 mS from the zero condition against 62.8 mS from fu.
   * - R8
     - Opening Rc keeps the feedforward path through Cc, so the phase margin does not move. On
       transistors the open gate voids the run.
     - serious
     - The fault names lvs, and the OTA's note says plainly that the margin does not change.
     - ``test_rc_open_keeps_fu_and_phase_so_lvs_must_catch_it`` in ``tests/test_hand.py`` shows
       fu and the phase at fu unchanged on the macromodel. Not built: lvs in the OTA layout step.
       Pending row ``faults:rc_opened``.
   * - R9
     - Quartering Gmc keeps M7's current, so only fu falls (to 0.57 to 0.60), and the fault is
       caught only while the worst fu is under 526 MHz.
     - moderate
     - The fault names spec:ugf, and the note records the ratio and the worst fu. Above
       526 MHz it stays in as a listed miss, and the design is not weakened.
     - ``gmc_width_quartered`` in ``signoff/ffota.toml`` writes M7P and M7N at a quarter of
       their sized width after the closure loop. On the schematic it fails spec:ugf: 103 to
       573 MHz over 15 points, 6 of them under 300 MHz, against 399 to 636 MHz unquartered.
       The extracted run waits for the ffota layout.
   * - R11
     - On an extracted netlist every gate sits on a piece of its control net (``NET__*``), so a
       script that looks for gates on the net by name finds none or some.
     - serious
     - cmloop takes the net and all its pieces as one, moves the driver's terminals to a new
       node behind the probe, and stops when the counts of driver and load terminals differ
       from the schematic's.
     - ``tests/test_cmloop.py``: a hand-written netlist whose control nets are split into
       pieces with resistors between them, where every terminal is found, and two where a load
       gate or a driver sits off the net, which fail.
   * - R10
     - A pfet_01v8 M5 needs 1.49 V of VSG at ss -40 C and leaves the input pair 84 mV.
     - moderate
     - M5 and its CMFB1 replica are pfet_01v8_lvt. The sizer checks vds - vdsat of M1, the tail
       and M3 at ss -40 C and ff 125 C.
     - ``cells/ffota.spice`` has M5, M5R, M3 and every other PMOS as pfet_01v8_lvt. ``signoff
       sim signoff/ffota.toml margins --schematic --at temp=-40,27,125`` gives every device at
       least 109 mV past VDSAT at ss -40 C and 172 mV at ff 125 C, and 61 mV at worst over all 15
       points (``doc/ffota.md``).
   * - R12
     - signoff/ffota.toml listed only ffota, so the OTA benches would simulate the ffbias
       schematic and never see the extracted bias cell.
     - serious
     - ffbias is a second cell of the OTA's configuration with its layout and ``parasitics =
       "rc"``, and every OTA deck instantiates it. No OTA bench has an ideal bias source.
     - ``signoff/ffota.toml`` lists both cells, and ``benches/ffota/op.sp`` and the margins
       bench (``cell = ["ffota", "ffbias"]``) instantiate ffbias. Across the 15 points of
       ``signoff sim signoff/ffota.toml op --schematic`` IBIAS runs from 14.9 to 28.5 uA. Not
       built: the extracted run, which waits for the ffota layout.
   * - R13
     - Two starts in one run print one figure name, and a failed start that prints nothing hides
       behind the other start's time.
     - serious
     - Each start prints its own t_start_us, and a start that does not settle prints the run's
       length, which is over the limit, and says so.
     - ``tests/test_bench_ffbias.py`` and ``tests/test_bench_ffota.py``: a cell that never
       starts, one that starts too late, and one that starts from the ramp but stays dead from
       the dead state, each failing the row; first-order cells with hand-worked times from
       both states.
   * - R14
     - ``.ic`` with ``uic`` starts the extracted pieces of a net at 0 V and kicks the circuit.
     - serious
     - The dead state is set by ``.ic`` alone, and the bench prints a held net at t = 0.
     - Both start-up benches. The ffota bench prints x1p 1.8 V and OUTP 0 V at t = 0 at every
       point. The extracted runs of ffbias print nbias at t = 0.
   * - R15
     - signoff runs only a configuration's corners and puts a listed cell's netlist in place of
       a deck's own copy, so a crossing run on a copy with Rc at its declared value would see the
       flat Rc.
     - serious
     - A separate crossings configuration that includes the locked limits, adds the crossing
       corners and points its ffota at a scaled copy, and a check of each run's netlists.
     - ``signoff/ffota-crossings.toml`` and ``make crossings``: 8 points, op, loop and cmloop,
       every row met (``doc/ffota.md``). ``python -m fescue_sizer.crossings check`` found the
       scaled Rc in all 22 runs. ``tests/test_crossings.py`` holds a run on the flat Rc, a run on
       the other temperature's copy and a length just past the step, each failing.
   * - R16
     - ``sim --seed 7`` draws other mismatch samples than the fixed draw that ``signoff run``
       judges.
     - note
     - sim runs the mismatch benches at tt alone, names the draw in summary.md and gives mean,
       sigma and worst sample of each mismatch figure.
     - ``tests/test_sim.py``; the three draws (signoff's own, seeds 7 and 11) in
       ``doc/ffota.md``: offset sigma 1.71, 1.47 and 1.76 mV on the schematic.
   * - R17
     - A dead operating point draws almost nothing and meets the supply-current maximum.
     - note
     - The op bench prints idd_ma only while IBIAS and the output common mode show that the OTA
       runs, and otherwise a failing 999 with the reason.
     - ``tests/test_size.py``: a known load of 1.8 kOhm reads 1.0 mA within 1 %, and stand-ins
       with the outputs at VSS or with no IBIAS print 999.

Cases from the second review
----------------------------

A second reading of the plan gave three more cases. Each is entered here as it stands now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - In unity feedback the OTA can rest with both outputs at 0 V and both x1 nodes at VDD,
       and every OTA bench starts from an operating point that may find the working state.
     - A start-up device that pulls x1 down or lifts the outputs while their common mode is
       low, and a unity-feedback supply-ramp bench with ffbias, run also from that dead state.
     - Built. MSS senses the output common mode and, while it is low, MSUP and MSUN pull x1
       down (``doc/ffota.md``). ``benches/ffota/startup.sp`` starts one copy from the ramp and
       one from the dead state. On the schematic both start at all 15 points, slowest 3.38 us.
       The fault ``startup_device_removed`` removes the device and fails
       ``spec:starts_from_dead_state``. On the extracted netlist at 2800d66 the slowest start
       is 4.69 us, at ss -40 C.
   * - 2
     - A bias cell that never starts settles at once on its own leakage, so a start-up time
       read against the end of the run would be small and pass.
     - The final value is the conducting operating point at the same corner and vload, from a
       dc sweep of one point at full supply. A reference of 1 uA or less, or a final error of
       1 % or more, prints "start-up failed" and no figure. The time is taken at the last
       crossing of the 1 % band.
     - Fixed in ``benches/ffbias/startup.sp``. Known-answer tests in
       ``tests/test_bench_ffbias.py`` (a dead cell, a cell that never settles, a disturbance
       after the first settling, the limit just passed in both senses). With the start-up branch
       removed, the schematic runs at -40 C printed no figure and failed.
   * - 3
     - The CMFB margin differs between unity feedback, where Cc acts as a Miller capacitor, and
       inputs driven at vicm, where Cc shunts to ground.
     - cmloop measures each loop in both set-ups and prints every margin, so the worst is judged.
     - Built. The worst of the 60 margins is 57.2 degrees at ff 27 C, CMFB1 in unity feedback.

Other cases met while building ffbias
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Case
     - Fix
     - Status
   * - An operating point at the start of the start-up bench sees the ramp at 0 V, so the
       reference current would be zero.
     - The reference comes from a dc sweep of one point, Vdd at full supply.
     - Built in ``benches/ffbias/startup.sp``. Known-answer runs on first-order cells in
       ``tests/test_bench_ffbias.py``.
   * - Removing the start-up branch may leave a cell that still starts from the supply ramp.
     - The start-up bench also starts a copy from the dead state (nbias at VSS, pbias at VDD,
       supply up), and each start prints its own figure.
     - On the extracted netlist the cell without the branch started from the ramp at all 30
       points, slowest 6.63 us, so the ramp alone could not catch the fault. With the second
       start the fault ``startup_removed`` fails spec:starts: 24 of 60 starts print the run's
       20 us.
   * - Two copies in one transient share its time steps. With the trapezoidal rule the held
       copy's current rang by 1.2 % at each 20 ns step until the ramp's breakpoint at 1 us, so
       every dead-state start read about 1.0 us.
     - Both start-up benches integrate with Gear (``.option method=gear``).
     - The ffbias dead-state start at tt 27 C fell from 1.0002 us to 0.042 us, and a cell
       without the branch still fails from the dead state.
   * - The current spread row cannot hold in a cell that keeps gm steady.
     - None in this cell. The row stays pending with its best figure, and the analysis and the
       recorded attempts are in ``doc/ffbias.md``.
     - Extracted 14.82 to 28.75 uA. Three schematic attempts with ``signoff sim`` gave at best
       15.05 to 28.03 uA with 6 of 30 points outside. Pending row ``ffbias:spec:current_spread``.

Cases met while closing the OTA on the schematic
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Case
     - Fix
     - Status
   * - M7's gate-drain capacitance feeds the output back into gff, the high-impedance gate node,
       and cuts the gain at 10 MHz by about 4 dB (27.3 dB at ss 125 C against the 28 dB row).
     - CZP and CZN, MIM units cross-coupled from each output to the opposite gff, cancel 0.75 of
       it. The closure loop sizes them from M7's simulated capacitance and predicts the gain at
       10 MHz.
     - Built. 30.81 dB at worst over the 15 points in ``signoff run``. Hand-edited copies at 0,
       0.5, 0.75 and 1.0 of Cgd7 gave 25.8, 28.8, 30.6 and 32.5 dB (``doc/ffota.md``).
   * - The closure loop counted M7's gate in CL_eff but not in the feedforward gain, so fu sat
       13 % under its prediction.
     - Gmc reaches the input through Cc / (Cc + Cgg7 + CZ), in fu, the zero condition and Rc.
       Cc went to 2 pF, where the divider passes 0.87 rather than 0.72.
     - Built. 486 MHz predicted at tt 27 C against 491 MHz on the loop bench.
       ``tests/test_size.py`` checks the divider and the gain at 10 MHz against hand-worked
       stand-in figures.
   * - res_xhigh_po's voltage term overflows in a wild Newton step, and ngspice prints an error
       that voids the run: 4 of 105 runs with the extracted ffbias.
     - The sense resistors are res_high_po, and every bench but the start-up bench starts the
       outputs, ocm, vbff and gff near their operating point.
     - Built. No run printed the error in ``signoff run``, ``make crossings`` or the sim run.

Cases from the review of the landed schematic
---------------------------------------------

A review of the OTA as closed on the schematic, with its benches and figures, found four more
cases. Each is entered here as it stands now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - The CMRR bench injected the common mode inside the unity-feedback loop. A second loop
       through Cc, gff and M7 let only 0.23 to 0.28 of it reach the pins, so the bench read 11 to
       13 dB high, and the open-loop CMRR missed 60 dB.
     - serious
     - ``benches/ffota/cmrr.sp`` runs open loop at 1 MHz: unity feedback at DC through 1 MH, the
       inputs driven through 1 F, the common mode taken at the pins.
     - ``tests/test_bench_ffota.py``: a stand-in whose output common mode follows its input by
       0, -3 and 0.5 gives its hand-worked 60.0 dB within 0.05 dB (the old bench read 72.0 dB at
       -3), conversions of both signs and 1 % either side of the row. On the 1a55fef netlist the
       new bench gives 54.27 to 85.02 dB over signoff's draw, 4 samples under 60 dB. Pending row
       ``ffota:spec:cmrr_1meg`` until the extracted run.
   * - R25
     - Rc's body mismatch converts common mode in each side's single-ended feedforward path at
       1 MHz, just above the Rc Cc corner, and a 0p69 Rc (1.41 % between the sides) sets the
       CMRR.
     - serious
     - ``size`` draws Rc at the narrowest res_xhigh_po width whose two sides match within
       0.4 %, from the kit's own mismatch terms, and records Rc, Cc, CZ and Cx matching. Rc is
       four 2p85 segments a side (0.33 %). The layout places Rc, Cc and CZ as common-centroid
       pairs.
     - ``tests/test_size.py`` (the width just either side of a target, in both orders, and no
       width that holds) and ``tests/test_resistors.py`` (the kit's terms against a hand
       reading). Least CMRR over signoff's draw, seed 7 and seed 11 on the schematic: 54.27,
       57.66 and 56.48 dB before, 63.26, 64.09 and 61.00 dB with two 1p41 segments, 70.59,
       70.05 and 69.49 dB now. 67.2 dB in ``signoff run`` with the extracted ffbias, and
       69.3 dB on the extracted OTA at 2800d66. The layout draws Rc ABBA, its two sides on one
       centroid (``tests/test_layout_ffota.py``). Cc and CZ are mirrored stacks, not
       common-centroid pairs: the strict xfail in the same file keeps the case, the listed miss
       ``misses:ffota_cc_cz_centroid``, and ``doc/ffota.md`` gives the reason.
   * - R26
     - ngspice gives res_xhigh_po no thermal noise: a lone 0p69 segment of 31.225 um reads
       1.75 nV/rtHz against 40.4 from 4kTR.
     - moderate
     - The noise bench puts a noiseless Norton pair across each side's Rc, a resistor and a VCCS
       of minus its conductance, set to Rc as the bench measures it. It prints each figure with
       and without.
     - ``tests/test_bench_ffota.py``: a noiseless Rc of 10 and 40 kOhm and kit segments (one
       0p69, four 2p85) held to 4kTR. ``tests/test_resistors.py`` keeps the lone segment as a
       strict xfail, the listed miss ``misses:res_xhigh_po_noise``. In ``signoff run`` the
       worst noise at 1 MHz rises from 8.07 to 8.46 nV/rtHz (ss 125 C) and at 10 kHz from
       20.63 to 20.78 (sf 125 C).
   * - R27
     - The phase margin was 180 degrees plus the unwrapped phase at fu, so an over-neutralised
       loop printed 444.9 degrees and passed the row.
     - moderate
     - The loop bench wraps the margin into -180 to 180 degrees.
     - ``tests/test_bench_ffota.py``: a loop with a pole in the right half plane, unwrapped
       margin 270 degrees, reads its hand-worked -90 degrees and fails the row, at two gains.

Cases from the review of the layout step
----------------------------------------

The review of the plan's layout and extraction steps found five more cases. Each is entered here
as it stands at 2800d66.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - cmloop checks the pieces of a cut control net against the schematic's terminal count,
       which an extracted netlist, one device a finger, cannot match.
     - serious
     - cmloop counts each schematic terminal once a finger on a netlist split finger by finger,
       and device by device on one that carries nf.
     - ``tests/test_cmloop.py``: a netlist split finger by finger and one with nf. The CMFB
       phase margin after extraction is 55.9 degrees at worst, ff 27 C, at 2800d66.
   * - R20
     - The Gmc fault was planted after the size record, with a finger off the 5 nm grid, so the
       layout drawn from the record stopped instead of carrying the fault.
     - serious
     - The patch quarters M7's finger on the grid before the record is written, and the fault
       builds through ``size`` and ``layout``.
     - ``gmc_width_quartered`` in ``signoff/ffota.toml``, caught on the extracted netlist by
       spec:ugf.
   * - R21
     - Unequal gff routes use up the CMRR margin: 28 fF between them takes the worst sample
       under 60 dB.
     - moderate
     - M7 in one row on the axis, interleaved ABBA; each p and n net's tracks at mirrored depth
       and its risers at equal offsets.
     - The extracted gff nets differ by 3.42 fF, the inputs by 2.07 fF (``doc/ffota.md``).
       cmrr_1meg after extraction 69.3 dB at worst.
   * - R22
     - The kit's MIM arrays are 13.06 by 11.6 um a unit and join only their columns.
     - moderate
     - The area budget takes 151.5 um2 a unit, and our own wiring joins the columns: a met3 sheet
       under the bottom plates and a met4 bar over the top plates' columns.
     - lvs passes with 76 MIM units. ``tests/test_layout_ffota.py`` holds the stacks' column
       counts and a trim lined up with the column above it. Area 40411 um2, pending as
       ``ffota:spec:area``.
   * - R23
     - Every OTA bench sets a nodeset on ocm, vbff, gffp and gffn, and ngspice stops where the
       netlist lacks them.
     - serious
     - The layout labels cmfb1, vbff, ocm, gffp, gffn and dead on metal 3, so that the
       extracted netlist keeps their names.
     - Every bench of ``signoff run signoff/ffota.toml`` on the extracted netlist;
       ``tests/test_layout_ffota.py`` checks each label in the drawn GDS. The model's run waits
       for the views step.

Cases from the review of the extracted OTA
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R39
     - The PSRR bench rang VSS with the OTA in unity feedback, so its inputs followed the output
       common mode that the ripple moved, and it read above the open-loop PSRR with the inputs
       held.
     - moderate
     - ``benches/ffota/psrr.sp`` runs open loop at 1 MHz as the CMRR bench does (R24): unity
       feedback at DC through 1 MH, the inputs driven apart through 1 F for the differential
       gain and held at the true ground while VDD or the OTA's VSS ripples. The row takes the
       worse supply.
     - ``tests/test_bench_ffota.py``: stand-ins whose supply gains differ by 20 dB in both
       orders, a known supply gain just either side of the row, and a stand-in whose output
       common mode follows VSS by 0, 0.5 and -3, which reads its own 60 dB each time where the
       unity-feedback deck read 60.0, 56.5 and 54.0 dB. ``tests/test_sim.py``: a psrr log without
       the VSS figure fails. ``signoff run --only spec`` at 7beffc1 on the 2800d66 netlist: 68.86
       dB at worst, from VSS in tt sample 21, and 79.9 dB at worst from VDD, where the
       unity-feedback bench read 78.47 dB.
   * - R40
     - ngspice's .pz stopped at its iteration limit on the extracted OTA and left its search seeds
       among the roots, which the pz bench printed as poles.
     - moderate
     - The pz deck prints the open-loop response from 100 Hz to 10 GHz, and the bench fits poles
       and zeros to it, the fewest poles within 0.2 %, and checks the table alone against the
       run at each decade to 100 MHz. A point with no such table fails with the reason.
     - ``tests/test_bench_ffota.py``: a VCCS macromodel with two poles and a zero and a doublet
       model, each within 2 %, the check just either side of 0.5 dB in both senses, a table
       without a pole the run shows, a response no order fits, and a log with the iteration
       limit, each failing. ``tests/test_readers.py``: cut logs. ``fescue-sizer sim ffota
       --extracted --benches pz`` at 9bb5b3e: a table at all 15 points (``doc/ffota.md``).

Mended with these: PSRR was rung from VDD alone. ``benches/ffota/psrr.sp`` rings VDD and
then the OTA's VSS pin through its own source, and the row takes the worse. Stand-ins with a
known gain from each supply, unequal in both orders, give their hand-worked figures. In
``signoff run`` the least PSRR is 83.9 dB from VDD and 77.0 dB from VSS.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Fault
     - Item that fails
     - Status
   * - Poly spacing cut
     - drc, ffbias first
     - ``poly_spacing`` in ``signoff/ffbias.toml`` moves R1 to 0.15 um from the dummy gates,
       and ``poly_spacing_ffota`` in ``signoff/ffota.toml`` overlaps the Rc segments so that
       their poly stands 0.15 um apart. Both caught by poly.2 in Magic and KLayout.
   * - Start-up branch removed (ours)
     - spec:starts on ffbias
     - Caught on the extracted netlist by the dead-state start (``startup_removed`` in
       ``signoff/ffbias.toml``).
   * - Start-up device removed (ours)
     - spec:starts_from_dead_state on ffota
     - Caught on the schematic (``startup_device_removed`` in ``signoff/ffota.toml``).
   * - Gmc width quartered
     - spec:ugf (R9)
     - Caught on the schematic (``gmc_width_quartered`` in ``signoff/ffota.toml``).
   * - Rc opened in the layout
     - lvs (R8)
     - Caught. ``rc_opened`` in ``signoff/ffota.toml`` leaves the upper head of RCP_1 unwired.
   * - Output pair shorted
     - lvs
     - Caught. ``output_pair_shorted`` drops a via2 from every OUTN track onto the OUTP riser.
   * - Tap ring deleted
     - our guard-ring check
     - Caught. ``tap_ring_deleted`` leaves out the input pair's ring, and
       ``fescue-sizer guardring ffota`` fails.
   * - CL in place of Co1 in wz2
     - the hand test on the article's case (R7)
     - Caught. ``cl_for_co1`` in ``signoff/ffota.toml``.
