Design review
=============

We keep the design review of the plan and the cases found after it in one
table. Each row has a short title, and other notes cite a row by it, as in
Design review, 'Sense node capacitors'. A row is closed when the test or run
it names exists and passes. Where that test is not built yet, the row says so
and names the signoff/pending row that stands for it. A figure names the run
that gave it, or says that no run of it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 12 27 6 27 28

   * - Title
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - CI time
     - One clean run of ref needs about 180 simulations, the spec faults add
       about 110 and sh adds 84. A start-up case with the 1 us ramp at a 1 ns
       step took 102 s, so simulation alone is about 92 CPU-minutes and CI
       does not fit 60 minutes on two cores.
     - high
     - The start-up step and stop time scale with the ramp, and the 1 us ramp
       at a 10 ns step and 30 us stop takes 7 s. ``check``, ``mc`` and the
       crossing runs stay out of CI.
     - .ci/run prints each stage's time, and the CI budget note keeps those
       times, measured on two cores, with every schematic bench of ref and
       the four faults in place: 1665 s at ecfc671 at the nine locked
       corners, 1312 s of it in ``signoff run`` (CI budget, 'Run'; see
       also 'Raw files of the start-up runs').
   * - Hold capacitor at the cap corners
     - The hold capacitor sized at 245 fF nominal is 214 fF at cap low, where
       kT/C at 125 C is 160 uV against the 150 uV row. At cap high it is
       278 fF, and a switch sized for 145 MHz on 245 fF gives 128 MHz.
     - high
     - C is sized at cap low and 125 C, about 280 fF nominal. The switch is
       sized at ss_chigh and 125 C on the cap-high value plus the extracted
       load. ``size sh`` prints both corners and a unit test holds each.
     - Not built yet. ``size sh`` and its tests come in a later step
       (pending simbiasarray:size_sh).
   * - Bandwidth at the top of the input range
     - A 2 V step settling to 0.5 LSB in 10 ns needs at least 143.4 MHz. A
       switch of 145 MHz at mid-scale whose on-resistance is 5 % higher at
       2.5 V leaves 0.70 LSB, so track_settle fails while the mid-scale
       bandwidth passes.
     - medium
     - The switch is sized for at least 150 MHz at VIN = 2.5 V, and the
       bandwidth row is held at 0.5 V, 1.5 V and 2.5 V. ``size sh`` predicts
       the settling residual from the on-resistance at 2.5 V.
     - Not built yet (pending simbiasarray:size_sh).
   * - Supply at 125 C
     - A 4.8 uA core with the three outputs draws 27.5 uA at tt and 27 C but
       31.8 uA at 125 C before any bias or start-up leg, because the PTAT legs
       rise by about half. A budget closed at 27 C breaks.
     - high
     - The budget is closed at ff_rhigh and 125 C with the code trimmed at
       27 C. The core runs at 1 uA to 3 uA per leg, and the cascode bias leg
       is fed from the CTAT loop. ``size`` writes the current of every leg at
       27 C and 125 C for tt, ff_rhigh and ss_rlow, and a unit test holds the
       total.
     - ``size`` writes the per-leg table in build/ref/sizing.json and refuses
       a design whose total at ff_rhigh and 125 C is within 3 uA of 30 uA.
       tests/test_production_sizing.py holds the total under the simulator
       and the combined card. The supply row itself needs the full block
       (pending ref:spec:supply and ref:spec:supply_card).
   * - Planted trim fault
     - Dropping one unit of the 8-unit segment gives weights 1, 2, 4 and 7,
       which escapes both trim rows and fails only LVS. A fault in R_P is
       diluted by the PTAT share. If ``tile`` exits non-zero when its own
       netgen compare fails, the fault's build crashes, which signoff counts
       as no catch.
     - high
     - The fault removes R_C's whole 8-unit segment, which moves IREF by at
       least 9 % the wrong way at the 7 to 8 step and halves the range.
       trim_range is a bracket row, and trim_step takes the largest absolute
       step over the 15 adjacent pairs. The netgen compare is a step of its
       own.
     - ``make compare`` runs netgen between the tiler's array netlist and the
       schematic as a step of its own, never inside ``tile``. The planted
       fault and the trim benches are not built yet (pending
       simbiasarray:fault_trim_segment and ref:spec:trim_range).
   * - Build order
     - ``trim`` sized the segments after ``tile`` had drawn them, so the
       strings signed off were never sized. ``views`` ran before the
       ``signoff run`` whose values it reads. A ``signoff sim`` call without
       --out emptied build/signoff/ref and erased the sign-off report.
     - high
     - ``size`` sizes the segments and switches from the predicted spread,
       and ``trim`` only chooses and reports codes. ``make`` runs size, tile,
       ``signoff run`` and then views. Every ``signoff sim`` call gets its own
       --out folder.
     - ``size`` sizes the segments and switches of both strings from the
       predicted spread before ``tile`` runs, and ``make`` runs size, tile,
       then ``signoff run``. ``predict`` gives every ``signoff sim`` call its
       own --out folder under build/predict. ``trim`` and ``views`` are not
       built yet (pending simbiasarray:trim and simbiasarray:views).
   * - Trim code sense
     - The plan had higher codes give more resistance, but a set TRIM bit
       turns its nfet on and shorts its segment. The code c that ``trim``
       predicts would appear as 15 - c in the netlist, and the Verilog-A code
       axis and the datasheet's code table would be mirrored while the bench
       search still passed.
     - medium
     - A set bit shorts its segment, so a higher code gives more current. A
       test checks the sign of the step between two codes.
     - tests/test_production.py checks that each higher code gives less
       string resistance, and tests/test_production_sizing.py that the
       predicted IREF rises with the code at every corner. The simulated
       codes come with the trim bench (pending ref:spec:trim_range).
   * - Start-up current row
     - A correct start-up nfet that is off carries 2.5e-4 nA at tt and 27 C
       and 3.2e-7 nA at ss and -40 C, which signoff refuses as a likely unit
       slip. Its remedy, as_printed, also drops the check against negative
       values, and a meter wired backwards then reported a start-up device
       held on at 8.9 uA as met.
     - high
     - The bench prints the magnitude of the SUVSS current and lists
       startup.istart_na in as_printed. A second planted fault ties the
       start-up gate on and must fail startup_off.
     - The start-up bench prints istart_na as the magnitude of I(SUVSS),
       and signoff/ref.toml lists it in as_printed. The [[fault]]
       startup_gate_on (tests/faults/startup_gate_on.patch) fails
       startup_off with 5471 nA to 13679 nA at all 84 points of
       ``signoff run`` at 311f3f3.
   * - Temperature after reset
     - ``reset`` re-reads the deck, and the ``.temp`` that signoff writes wins
       over ``set temp`` after it. A 125 C run that searches the trim at
       27 C with ``alterparam`` and ``reset`` searches at 125 C, so a block
       that draws 31 uA at its real code reads about 28.5 uA. A tempco loop
       that resets after each temperature prints a span of 0 %.
     - high
     - Codes are set with ``alter`` on the TRIM sources. The search runs at
       27 C first, then the run's temperature is set, and nothing is reset
       after that. Each figure is printed with its analysis temperature, and
       a test sees a diode probe move by about 2 mV/K.
     - The table decks set the temperature with ``set temp`` and never
       reset. tests/test_tables.py sees a diode-connected nfet at 1 uA move
       by -1.15 mV/K from the tables and from a direct run, inside the
       test's -1 to -3.5 mV/K window (the device is in weak inversion, where
       the drift is less than the 2 mV/K of a diode). The benches' own
       search order comes with the trim bench (pending ref:spec:trim_error).
   * - ngspice errors
     - A sweep of nfet_g5v0d10v5 at L = 1, 2, 25 and 4 um in one process
       failed at 25 um, outside the bins, lost the 4 um point too and exited
       0 with two values of four. A parser that pairs values by position
       builds a shifted table without an error.
     - medium
     - Every point is printed with its labels and the parser requires the
       whole grid. Any Error or checkvalid line fails the run whatever the
       exit status. A test with an out-of-bin length must make the table
       build fail.
     - tests/test_runner.py fails a log with a missing, shifted or
       duplicated point, an error line with exit status 0, a nan and a
       non-zero exit. tests/test_tables.py makes the build fail at a 25 um
       length.
   * - Resistor temperature coefficient
     - IREF meets the tempco row only because ngspice drops the temperature
       coefficient of res_xhigh_po's body. In a study of this project that
       is now retired (studies/card_tc_sum.py, removed when the Temperature
       study of the resistor strings replaced it), the plan's PTAT and CTAT
       sum spanned
       0.40 % with the kit's resistor as ngspice evaluates it and 55.18 %
       with the card's tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² applied to plain
       resistors. The three outputs at 125 C went from 15.06 uA to 20.82 uA.
     - high
     - R_P and R_C use a resistor, or a series pair of opposite
       coefficients, whose card coefficient is small. The tempco and supply
       rows are held both with and without the card's coefficients.
     - ``size`` makes R_P and R_C strings of res_xhigh_po and res_high_po
       at 3:1. The rows tempco, tempco_card, tempco_device, supply and
       supply_card are judged on the schematic of ref by ``signoff run`` in
       CI (4.97 %, 5.36 %, 1.92 %, 21.64 uA and 22.16 uA worst in the run at
       e51ab42, with the threshold-referenced loop; 3.79 %, 6.35 %, 2.87 %,
       21.06 uA and 21.91 uA with the base-emitter loop in the CI run of
       165c1a0, ref at the schematic level, 'Rows at every corner'). The card
       copies keep each res_xhigh_po's 27 C value on the sign-off models and
       give the whole line, heads included, the card's coefficients
       (Temperature study of the resistor strings, 'Card readings'). That
       study compares the 3:1 strings with 1.5:1, 4:1 and res_xhigh_po
       alone, which spans 21.3 % and 22.9 % at tt under the simulator and
       the combined card with the threshold-referenced loop (its run on an
       export of 7f02381), and 19.70 % and 18.90 % with the base-emitter
       loop (``make study`` at ccab134; 'Span at tt').
   * - Bootstrap turn-on
     - The track_settle row steps the input while the switch is already in
       track, but in use the bootstrap capacitor must first be placed across
       gate and source. With a turn-on of 1 ns at ss and 125 C, a switch
       sized for 150 MHz leaves about 0.85 LSB.
     - high
     - The bench steps the input during hold and counts the 10 ns from the
       track clock edge. The bandwidth is sized for 10 ns less the worst
       turn-on delay.
     - Not built yet. The switch comes in a later step (pending
       simbiasarray:review:sh_turn_on).
   * - Card swap that does nothing
     - With 3:1 strings the spans under the three readings are all far under
       20 %, so a card bench that replaces no res_xhigh_po instance, or only
       those of one of the six model names Magic extracts, still passes
       tempco_card, tempco_device and supply_card.
     - high
     - The card bench counts what it replaced under every model name and
       fails when the count differs from the netlist's or sizing.json's. It
       prints the 125 C to 27 C ratio of one replaced instance, held by rows
       of our own near 0.784 (combined card at rs = 2000) and 0.882 (device
       card). A planted patch that skips the swap must fail them.
     - The card benches tempco_card and dc_card count 17 replaced
       res_xhigh_po_0p35 at every run, and the own rows tempco_card_ratio,
       tempco_device_ratio and supply_card_ratio hold the measured ratios
       (0.7839, 0.8819, and 0.769 to 0.799 over rs). The [[fault]] entries
       skip_card_swap_tempco_ratio and skip_card_swap_supply_ratio plant
       tests/faults/skip_card_swap.patch and are caught by those ratio rows
       in ``signoff run``; the card rows themselves stay met with the kit
       resistors, as this case foresaw. tests/test_card.py covers the
       counts, the six model names, garbled lines and the ratio's sense.
   * - Switch body effect
     - A single nfet_g5v0d10v5 switch with its body at VSS spreads its
       on-resistance over 0.5 V to 2.5 V by 10.6 % at tt and 27 C and
       13.2 % at ss and 125 C under an ideal 3.3 V boost, against the 10 %
       row.
     - high
     - The switch sits in its own p-well in deep n-well, with the body
       switched to the input in track and to VSS in hold. The well's
       junction capacitance is part of the bandwidth sizing at ss_chigh.
     - Not built yet (pending simbiasarray:size_sh and
       sh:spec:ron_flatness).
   * - Trim units of R_P
     - The shortest res_xhigh_po_0p35 is 3.475 kOhm, so a trim unit holding
       both kinds at 3:1 is at least 13.9 kOhm, and R_P of about 50 kOhm
       holds three such units, not fifteen. Rounding pieces up adds about
       4.8 % to each IREF step and breaks trim_step.
     - medium
     - R_C's units hold both kinds, R_P's trim segments are res_high_po
       alone with its res_xhigh_po share in the untrimmed part, and ``size``
       refuses any piece under the length that passes DRC (0.505 um, since
       the kit's 0.5 um piece fails Magic's poly.1a).
     - tests/test_production.py refuses a 0.5 um piece and accepts 0.505 um.
       tests/test_production_sizing.py checks that R_P's trim segments are
       res_high_po alone, that R_C's unit holds both kinds and that the
       segments are 1, 2, 4 and 8 units.
   * - Settling prediction
     - The settling residual is 2 V times exp(-(10 ns - turn-on)/tau), so
       holding it within 15 % of the prediction needs tau within 1.6 %, and
       a 5 % error in tau moves it by a factor of 1.57.
     - medium
     - The prediction check compares the time constant and the turn-on
       delay separately, each within 15 %, and the residual is the row's
       figure only.
     - Not built yet (pending simbiasarray:size_sh).
   * - Cascode bias leg at -40 C
     - With the cascode bias leg's upper diode of 2 units of pfet 5/20 and a
       3/1 replica, all bodies on VDD, M7 sat in triode at 2.7 V and -40 C
       at every corner (``|Vds| - |Vdsat|`` from -0.04 V to -0.08 V, headroom
       bench of the schematic), because the replica and the cascodes carried
       about 0.2 V of body effect. The plan set headroom at 125 C only.
     - high
     - The upper diode is 8 units of pfet 5/20 and the replica 24/1, and the
       replica and the three output cascodes sit on their own n-wells with
       their bodies on their sources. The output mirrors then sit at about
       1.0 V of Vsd and copy about 0.6 % low, the same for every output.
     - Own row saturation (least margin at least 0.05 V over the loop, bias,
       mirror and cascode devices at 2.7 V, -40 C and 125 C, every corner),
       judged on the schematic by ``signoff run`` in CI. The least margin is
       0.085 V (the CTAT loop's copy at fs and -40 C); M7's least is at sf,
       where the thick-oxide pfets are slowest.
   * - Trim prediction against ngspice
     - The table solver put the PTAT loop 1.3 % and the outputs 0.6 % above
       ngspice at tt, while the trim rows have 0.6 % to 0.8 % to spare.
       After the bias change of 'Cascode bias leg at -40 C', trim_range read
       2.96 % at ff_rhigh on the schematic (limit 3 %). Both figures come
       from the runs of that step, none of which was recorded.
     - high
     - ``size`` scans the trim unit and centre on each loop's share of IREF
       simulated in ngspice at every corner and 27 C, with its string as one
       resistor on a log-spaced sweep and log-log interpolation. The sweep
       sets nodesets, requires every labelled point, a share that falls with
       resistance and a resistance inside the sweep. Prediction and the
       trim bench now agree within 0.21 % (``simbiasarray predict`` at
       7f02381; Production sizing of ref, 'The design').
     - The trim rows' schematic items in ``signoff run`` (CI) hold every
       code at every corner. tests/test_trim_curves.py covers the sweep, the
       interpolation, a missing point, a rising share and a resistance
       outside the sweep.
   * - Saturation bench on the layout
     - The own row saturation reads devices by instance name, so it cannot
       run on an extracted netlist, where signoff renumbers devices, and a
       hand-written list could leave a device out.
     - medium
     - The list holds one unit of every array that must be saturated (loop
       devices, both loop copies, M7, the replica, each output's mirror
       devices and cascode); diodes, switches and start-up devices are left
       out by rule. When ref's layout exists, the bench must find each
       device by its terminal nets and count them against sizing.json.
     - Pending ref:spec:saturation (the extracted item) and
       simbiasarray:block_ref.
   * - Trim switches against VDD
     - An on trim switch sits at the TRIM high level, which is VDD, so its
       on-resistance moves by 19 % to 46 % between 2.7 V and 3.6 V. At code
       15 the switches hold about fifteen times bit 0's on-resistance in
       each string, which the line and psrr rows see. The 19 % to 46 % come
       from the fresh review of the bias and trim changes (b62d6fc); no run
       of them was recorded.
     - low
     - The line and psrr benches move the TRIM high level with VDD. The
       psrr bench repeats its difference with the TRIM pins held at 3.3 V
       and prints the switches' share of the supply sensitivity.
     - benches/psrr.sp prints switch_share_pct, 34.1 % at ff_rhigh in the
       ``signoff run`` at e51ab42, with the threshold-referenced loop. The psrr row itself is missed by about 20 dB (see 'Line and
       PSRR stretch rows').
   * - Sense pull-up bodies
     - The start-up sense of each loop is three pfet 0.42/20 pull-ups in
       series. With their bodies on VDD, the two nodes between them float
       while VDD is under the pfet threshold, and ngspice swung them to
       -3.3 V and +3.7 V on the 1 us ramp (also in a deck of the stack
       alone), outside the node window of the start-up bench. These are the
       start-up runs made while the bench was built, before 1e839f1; no run
       of them was recorded.
     - high
     - Each pull-up's body is on its own source, so the upper two each need
       an n-well of their own. The stack draws 0.26 uA instead of 0.22 uA
       per loop at tt (from the same step, with no run recorded).
     - tests/test_netlist.py checks the stack's connections. The node check
       of every start-up run (src/simbiasarray/nodes.py) voids a run with a
       node outside -0.5 V to 4 V. The 84 runs of ``signoff run`` at e51ab42
       stay inside, from -0.11 V to 3.81 V (ref at the schematic level,
       'Start-up').
   * - Junction areas of the schematic
     - The schematic transistors had no drain and source areas, so the
       schematic had no junction diodes. On the 1 us ramp at 125 C the
       cascode gate VC, pushed up through the three cascodes' gate
       capacitance when the output nodes jumped, reached 4.02 V at tt, ff,
       fs and ff_rhigh, with nothing to clamp it.
     - high
     - Every schematic transistor but the eight trim switches carries
       ad = as = 0.29 um x W and pd = ps = 2 (W + 0.29 um), as Magic
       extracts one finger of the kit's generator (ad = 1.45, pd = 10.58 for
       W = 5). LVS deletes these properties. Every node of the 84 runs then
       stayed inside the window, the highest at 3.80 V.
     - tests/test_netlist.py holds the four values for W = 5 against the
       hand figures. The node check of the start-up bench.
   * - Trapezoidal ringing
     - Trapezoidal integration left I(SUVSS) alternating by +-130 nA from
       step to step at the end of the 1 us ramp at tt, 27 C, beyond the
       50 nA of startup_off, while the settled current is under 1e-3 nA.
       Damped integration could also hide a real oscillation.
     - high
     - The start-up transient uses Gear integration. The ringing was shown
       to be numerical: with trapezoidal integration it alternates sign at
       every step, at 52 nA with a 10 ns step and 1.3 pA with a 2 ns step,
       so its amplitude and frequency follow the step.
     - benches/startup.sp sets ``option method=gear``; the two trapezoidal
       runs are copies of the tt, 27 C, 1 us deck of 1e839f1 run once in
       ngspice, not in CI.
   * - Start-up faults judged on their figures
     - The start-up faults could be caught by a failed code search or a
       voided run rather than by their figures. A DC reference at zero
       current would also give a small settling error on a dead block.
     - high
     - Both faults were run whole. Tied off, startup_settle prints 24 % to
       100 % at all 84 points; tied on, startup_off prints 5471 nA to
       13679 nA. The own row startup_dc holds the DC reference that the
       bench settles against between 4 uA and 6 uA.
     - The faults check of ``signoff run`` at 311f3f3; own row startup_dc
       (4.746 uA to 5.112 uA over the 84 points).
   * - Raw files of the start-up runs
     - The start-up row and the two start-up faults are 252 transients, and
       each run's raw file of all node voltages is about 25 MB, so one
       ``signoff run`` wrote 3.8 GB.
     - medium
     - The node check deletes a raw file whose nodes are all inside the
       window and keeps it otherwise. The stop time stays at
       2 x ramp + 30 us, because the 1 us ramp needs 8.5 us after the ramp
       to settle within 0.1 % (sf, 125 C).
     - tests/test_nodes.py (deleted at 3.999 V, kept at 4.001 V); the CI
       budget note, 'Where the signoff stage goes', for the start-up runs'
       times on two cores.
   * - Sense pull-down ratio
     - The sense's pull-down mirrored the loop diode 1:1. At 3.6 V, code 0,
       ff_rhigh and -40 C the PTAT loop's 0.50 uA did not beat the pull-up
       stack, SENSEP sat at 1.27 V and the start-up device leaked 255 nA
       (47 nA at the trimmed code). startup_off runs only at 3.3 V and the
       trimmed code, so it could not see this.
     - high
     - The pull-down is 20/2, four times the loop diode. The own row
       startup_release holds I(SUVSS) at 3.6 V, at the trimmed code and at
       code 0, at every corner and -40, 27 and 125 C, under 50 nA.
     - Own row startup_release on the line bench (at most 0.0003 nA after
       the change, ``signoff sim`` line at all corners and temperatures).
   * - Cascode gate capacitor
     - The highest node of the start-up runs sits a few hundred millivolts
       under the 4 V window, on junctions forward biased above VDD. On a
       1 us ramp to 3.6 V the cascode gate VC reached 4.01 V to 4.03 V at
       125 C at ff, fs and ff_rhigh, outside the window, and RC extraction
       adds capacitance that moves the coupling.
     - medium
     - One cap_mim_m3_1 of 20 um by 20 um from VC to VDD. The highest node
       is then 3.90 V on the ramp to 3.6 V (PULLC2, ss_rlow, -40 C),
       3.81 V on the ramp to 3.3 V (CIREF, fs, 27 C, held by its mirror's
       drain junction) and 3.04 V on the ramp to 2.7 V.
     - The node check of every start-up run in ``signoff run``. The ramps to
       3.6 V and 2.7 V at the seven corners, -40 and 125 C, 1 us and 1 ms,
       were ``signoff sim`` runs and are not in CI, because the rows ramp to
       3.3 V. The extracted runs stay open (pending ref:spec:startup_settle).
   * - Node check after extraction
     - After RC extraction a net splits into pieces, and a node check that
       looks for schematic names would miss the far pieces; a raw file with
       no node of the block would pass with nothing checked.
     - medium
     - The node check reads every vector v(xdut.*), which includes the
       pieces, and fails when there is none. A count of the pieces against
       the extracted netlist is not built.
     - tests/test_nodes.py (no node of the block fails). The count comes
       with the layout of ref (pending simbiasarray:block_ref).
   * - Sense leg in the supply table
     - ``size``'s leg table leaves out the two sense inverters, which draw
       about 0.26 uA to 0.5 uA each, so the predicted total supply is low
       by up to 1 uA. The sense currents are from the start-up work of
       f329920; no run of them was recorded.
     - low
     - The supply rows simulate the whole block, with at least 7.8 uA to
       spare (supply_card 22.16 uA at ff_rhigh and 125 C in the
       ``signoff run`` at e51ab42, against 21.69 uA predicted by ``size`` at
       7f02381). The leg table should gain the sense leg.
     - Supply and supply_card on the schematic. The sense leg in the table
       is not built (pending simbiasarray:check).
   * - Trim code at power-up
     - The bench sets each TRIM pin to its bit times VDD, so the code is
       present during the ramp. A code from a register arrives after
       power-up, and code 0 is the weakest release of the sense.
     - low
     - The datasheet must state that the trim code is valid before VDD
       rises, or a run must show start-up at code 0 followed by the code
       step.
     - Not built (pending simbiasarray:views, which writes the datasheet).
   * - Line and PSRR stretch rows
     - The stretch rows line (at most 1 %) and psrr (at least 60 dB) are
       missed: line 1.07 % at ff_rhigh, psrr 39.2 dB to 42.5 dB at every
       corner (``signoff run`` at e51ab42). The on switches give about a
       third of the supply sensitivity and the core loops the rest.
     - low
     - Stretch rows gate nothing and stay printed. Reaching 60 dB needs
       cascoded loop mirrors, which is a change of the architecture.
     - The line and psrr benches at every corner; pending
       simbiasarray:stretch_rows.
   * - Sense node capacitors
     - With the sense pull-down at 20/2, its gate step at start-up coupled
       the sense node above VDD: SENSEC reached 3.83 V on the 1 us ramp at
       -40 C. In the gate-on fault, where the sense node no longer carries
       the start-up device's gate, it reached 4.05 V and voided 3 of 84
       runs, and signoff counted the fault as not caught.
     - high
     - A cap_mim_m3_1 of 10 um by 10 um from each sense node to VDD. The
       highest node is then 3.71 V in the block, 3.68 V in the gate-on
       fault and 3.86 V in the gate-off fault, and every run of the block
       still settles within 0.0032 %.
     - The faults check of ``signoff run`` at 311f3f3 (all 84 points of both
       start-up faults judged on their figures); tests/test_netlist.py
       checks the two caps.
   * - Supply step through the sense cap
     - The sense node follows about four fifths of a fast VDD step through
       its cap, so a rise of about 0.9 V within 0.1 us turns the start-up
       device on for about 0.1 us and glitches IREF. A fast dip pulls the
       sense node toward -0.5 V. These figures come from the fresh review
       of the change at e51ab42; no run of them was recorded.
     - low
     - None for the rows: the sense has no memory and the mirror gates
       follow VDD through their own caps.
     - Not built: a run that settles at 3.3 V, steps VDD to 2.7 V and to
       3.6 V in 10 ns and holds IREF, I(SUVSS) and the node window after
       30 us.
   * - Pull-down geometry
     - The pull-down is one 20/2 device against the loop's 5/2 units, so its
       four-to-one release ratio carries the systematic error of a
       different geometry.
     - low
     - Draw the pull-down as four 5/2 units beside the loop diode, in the
       same orientation, when the start-up cell is drawn. The release
       needs the ratio to fall to about 1, far beyond mismatch.
     - Pending simbiasarray:cell_startup.
   * - Capacitor area
     - The cap_mim_m3_1 plates take 2200 um2 (four 20 um filters on the
       mirror gates, one on VC and two 10 um sense caps, as the schematic of
       ``make tile`` at 7f02381 draws them), beside about 7900 um2 of
       strings (7868 um2 estimated with the threshold-referenced loop at
       7f02381, and 6717 um2 with the base-emitter loop at ccab134, in
       Temperature study of the resistor strings, 'Supply, noise, headroom,
       trim and area'), against the
       20000 um2 of the area row.
     - low
     - Place the caps over the resistor strings, where only met1 and met2
       run beneath the bottom plate.
     - Pending simbiasarray:stretch_rows (area) and simbiasarray:block_ref.
   * - Trim range at the crossings
     - Sized on the seven corners, the trim misses its range where the
       process and the resistor corner cross: trim_range reads 1.8 % at
       fs_rlow (code 0 near 4.91 uA) and code 15 stays near 5.10 uA at
       sf_rhigh. The code-0 ratio between them, about 1.50, is at the edge
       of what 15 equal steps allow with both trim rows met. The figures
       are the crossing runs of the plan's review (Design review of the
       plan, 'Trim range at the crossings'), where trim_range came from
       ``signoff run --only spec`` on a copy with the crossings added; no
       commit of those runs was recorded.
     - high
     - sf_rhigh and fs_rlow are locked corners, ``size`` sizes the trim on
       all nine, and a row that cannot be met stays unmet with its best
       figure. The crossing run simulates the schematic where the
       specification's ranges cross.
     - ``make crossings`` (src/simbiasarray/crossings.py, with the
       configuration signoff/crossings.toml) runs the crossings and writes
       the table doc/crossings.md. Until trim_range is met there, the
       pending rows ref:spec:trim_range/schematic and
       simbiasarray:crossing:* stand for it.
   * - False operating point in the code search
     - At ss_rhigh and 2.7 V, code 6 of the trim search solved to IREF
       33.74 uA with GP at -0.69 V, S2 at -0.77 V and IDD 171 uA under
       ``ngbehavior=hsa``, while a transient from zero settles at
       4.105 uA. The trim step then read 594.8 %, with no error from the
       run. The figures are the crossing runs of the plan's review (Design
       review of the plan, 'False operating point in the code search'); no
       commit of those runs was recorded.
     - medium
     - Every bench applies the DC window to each operating point it
       solves, and a point outside the window is solved again or voids the
       run. The crossing run keeps this case.
     - The DC window (src/simbiasarray/window.py) and its tests,
       tests/test_window.py, among whose cases is the ss_rhigh, 2.7 V point
       on a captured schematic: the second solve, by gmin and source
       stepping alone (``option noopiter``), gives 4.105 uA, and without it
       the post voids the run naming code 6. In the crossing run of
       ``make crossings`` at 3107e15 every bench at ss_rhigh and 2.7 V
       solved code 6 again, and in ``signoff run`` at 3107e15 the headroom
       bench at sf, 2.7 V solved code 9 again at -40 C and 125 C, a locked
       corner where the false point had gone unseen.
   * - DC window
     - The start-up bench's node window of -0.5 V to 4 V accepts a false DC
       point. On the variant netlist of the supply-rejection study, at
       ss_rlow, 125 C and 2.7 V, the headroom bench accepted a point with GP
       at -0.451 V, N2C at -0.489 V, IREF 21.7 uA and IDD 102 uA, and the
       saturation row read -1.43 V, where a transient from zero settles at
       4.71 uA. The figures are the plan review's (Design review of the
       plan, 'DC window'); no commit of that run was recorded.
     - high
     - A DC point is accepted only with every node between -0.1 V and
       VDD + 0.1 V and the supply under 60 uA. Every bench applies this
       window to each operating point, and a point outside it is solved
       again or voids the run.
     - The DC window (src/simbiasarray/window.py), held by
       tests/test_window.py just past each bound of the window.
   * - The DC window voids the gate-on fault
     - With both start-up gates tied to VDD the block's own operating point
       draws 98 to 122 uA of supply with IREF near 24 uA, over the window's
       60 uA, so every start-up run of the fault startup_gate_on is void and
       startup_off gives no value instead of failing. signoff counts a void
       as no catch. Seen in ``signoff run`` at 3107e15 (108 of 108 runs),
       and with the base-emitter loop in the CI run of 165c1a0 (108 of 108
       runs, 69.8 to 138.2 uA over the nine corners).
     - high
     - None yet. The window and the fault both stay as the plan sets them.
       A start-up bench whose figures rest on no operating point outside
       the window (the code that ``size`` predicts, no DC reference) is the
       candidate, to be weighed when the benches move to the predicted
       code.
     - Pending ref:faults:startup_gate_on.
   * - Cascode source above 4 V at a crossing
     - At fs_rhigh, 3.6 V and -40 C the 1 us ramp lifts CIOUT2, the node
       between IOUT2's mirror device and its cascode, to 4.003 V, over the
       start-up bench's node window of 4 V, so the run is void. Seen in the
       crossing run of ``make crossings`` at 3107e15. No locked corner runs
       the start-up bench at 3.6 V.
     - low
     - None in this step. The same remedy as the cascode gate's (a
       cap_mim_m3_1 to VDD) is a candidate when the cascode array is drawn.
     - Pending simbiasarray:crossing:fs_rhigh_3v6_m40c.
   * - Operating points the window does not see
     - A second reading of the DC window found that only a bare ``op`` line
       was checked, while ngspice also solves ``op ; x``, ``OP``, an
       ``.op`` card and ``dc``, ``tf`` or ``sens``; that the ``noise``,
       ``ac`` and ``tran`` analyses solve their own operating point, which
       is not written; that the noise command read a run before judging its
       points; and that the sizing's trim curves solve operating points with
       no window.
     - medium
     - ``make_benches.py`` refuses every other form of operating point, the
       noise and card commands judge the points before they read a run, and
       the in-deck check is run in ngspice just past each bound. The
       analyses' own points and the sizing's trim curves stay outside the
       window, as the README says under 'DC window'.
     - tests/test_window.py (the refused forms, the bounds inside ngspice,
       the post of every deck bench), tests/test_card.py and
       tests/test_noise.py (each bench deck judged, a deck without
       points.raw fails).
   * - Centred weights and the trim
     - With the PTAT and CTAT weights centred between the three readings of
       res_xhigh_po and the trim of the base-emitter loop's feasibility study
       kept, code 0 at ss_rlow gives 5.19 uA, so trim_error reads 3.80 % and
       trim_range -3.80 % at ss_rlow and -3.24 % at fs_rlow. The untrimmed part
       of each string had not moved with the weights.
     - high
     - ``size`` centres the PTAT share, scales both loops so that the drawn
       weights give 5 uA at the centre code, and draws the untrimmed part of
       each string from the scaled loop resistances, so the centre code still
       gives 5 uA. The code-0 ratio of the sized corners is 1.3597
       (ss_rlow over ff_rhigh), and the trim is sized on nine corners after
       this step.
     - signoff run at 165c1a0: trim_error 1.503 % (sf_rhigh), trim_range
       4.826 % (ff_rhigh) and trim_step 4.643 % (ss_rlow) at the nine
       corners; the crossing run in doc/crossings.md.
   * - Negative kit resistance at a false point
     - The solver can settle where a res_xhigh_po body is far outside its
       range, because the kit's body expression turns negative above about
       190 V for a 16 um piece. The feasibility study met it at ss_rlow,
       -40 C, 3.6 V, code 2 (74.4 uA of IREF, 361.6 uA of supply, the piece on
       X at -1.13 V and 1073 V); its netlist is not in the project. Our own
       sizing meets the same mechanism at sf_rhigh, 2.7 V, 27 C, code 7:
       52.8 uA of IREF and 230.2 uA of supply with the first piece of R_P at
       -1.15 V and 140 V.
     - high
     - Every inner node of both strings gets a nodeset (bench_parameters.spice,
       written by ``size``), and a point outside the DC window is solved again
       by gmin and source stepping, which lands the sf_rhigh case on 4.10 uA.
       The nodesets alone do not avoid that point. A point still outside the
       window voids its run.
     - tests/test_false_points.py (the sf_rhigh case solved again, and voided
       without the second solve); signoff run at 165c1a0 with no void run.
   * - Where the pnp's spread comes from
     - In the combined models the pnp's saturation current is fixed and only
       the resistor corner's p+ sheet resistance moves it, while the kit's
       per-device corner files scale it by 0.787 at ss and 1.210 at ff. The
       plan estimated +6.3 mV and -4.9 mV of Vbe at 27 C from that scale alone.
     - low
     - The tables sweep the pnp under both readings at nine corners, and
       ``size`` reports Vbe and the code-0 ratio under each. At 1.2675 uA and
       27 C the spread is 7.53 mV (combined) and 8.41 mV (device), and the
       code-0 ratio 1.3597 and 1.3757. The device reading moves Vbe by
       +4.2 mV at ss, not +6.3 mV, because its beta also falls from 18.7 to
       7.7.
     - ``simbiasarray size ref specs/ibias_5u.toml`` at 165c1a0;
       tests/test_pnp_table.py, whose estimate from the saturation current
       alone stays a strict expected failure at ss.
   * - The pnp cell
     - Magic's generator for pnp_05v5_W3p40L3p40 places the kit's own
       fixed-layout cell, which would write 28 kB of the kit's GDS into ours.
     - high
     - The pnp is drawn by our own Magic Tcl at the kit's geometry (3.40 um
       emitter, 5.17 um n-well base, n-tap ring inside, p-tap ring outside)
       as the leaf cell ref_pnp. Magic's extraction recognises it by the
       emitter's area, 11.55 to 11.57 um2; an emitter 5 nm wider or narrower
       per side extracts as the generic pnp_05v5.
     - tests/test_pnp_leaf.py (no cell shared with the kit's by name or
       geometry, planted copies caught, drawn sizes, extraction);
       signoff run at 165c1a0: drc, lvs and pex of ref_pnp pass.
   * - Base well beside the VDD wells
     - The pnp's base is a low-voltage n-well on VSS and needs 2.0 um to the
       thick-oxide VDD wells (nwell.8). Magic's full rules leave a pnp base out
       of nwell.8, so a thick-oxide well 1.5 um from it gives no error, and the
       KLayout deck holds only nwell.2a (1.27 um).
     - medium
     - The tiler keeps ``BASE_WELL_SPACE`` (2.0 um) itself when the block is
       placed.
     - Not built: the pnp's place in the block stands in the pending row
       simbiasarray:cell_ctat.
   * - Line and supply rejection after the change
     - The line and psrr figures and the room across MP3 were derived for Y at
       two gate-source voltages above VSS. With Y at Vbe plus one Vgs they are
       measured again.
     - low
     - None in this step. The supply-rejection work starts from these
       figures: line 1.49 % at ff_rhigh (1.11 % at best), psrr 36.3 dB to
       38.6 dB over the nine corners, and at 2.7 V and -40 C MP3 keeps
       0.335 V (fs) to 0.452 V (sf) of |Vds| over its saturation voltage.
     - signoff run at 165c1a0 (line, psrr and headroom benches); pending row
       simbiasarray:stretch_rows.
