Design review
=============

We keep the design review of the plan and the cases found after it in one
table. A row is closed when the test or run it names exists and passes. Where
that test is not built yet, the row says so and names the signoff/pending row
that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 30 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - One clean run of ref needs about 180 simulations, the spec faults add
       about 110 and sh adds 84. A start-up case with the 1 us ramp at a 1 ns
       step took 102 s, so simulation alone is about 92 CPU-minutes and CI
       does not fit 60 minutes on two cores.
     - high
     - The start-up step and stop time scale with the ramp, and the 1 us ramp
       at a 10 ns step and 30 us stop takes 7 s. ``check``, ``mc`` and the
       crossing runs stay out of CI.
     - .ci/run prints each stage's time, and doc/ci_budget.md keeps those
       times, measured on two cores, for what exists now. The full ref runs
       are not built yet (pending ref:spec:startup_settle).
   * - 2
     - The hold capacitor sized at 245 fF nominal is 214 fF at cap low, where
       kT/C at 125 C is 160 uV against the 150 uV row. At cap high it is
       278 fF, and a switch sized for 145 MHz on 245 fF gives 128 MHz.
     - high
     - C is sized at cap low and 125 C, about 280 fF nominal. The switch is
       sized at ss_chigh and 125 C on the cap-high value plus the extracted
       load. ``size sh`` prints both corners and a unit test holds each.
     - Not built yet. ``size sh`` and its tests come in a later step
       (pending simbiasarray:size_sh).
   * - 3
     - A 2 V step settling to 0.5 LSB in 10 ns needs at least 143.4 MHz. A
       switch of 145 MHz at mid-scale whose on-resistance is 5 % higher at
       2.5 V leaves 0.70 LSB, so track_settle fails while the mid-scale
       bandwidth passes.
     - medium
     - The switch is sized for at least 150 MHz at VIN = 2.5 V, and the
       bandwidth row is held at 0.5 V, 1.5 V and 2.5 V. ``size sh`` predicts
       the settling residual from the on-resistance at 2.5 V.
     - Not built yet (pending simbiasarray:size_sh).
   * - 4
     - A 4.8 uA core with the three outputs draws 27.5 uA at tt and 27 C but
       31.8 uA at 125 C before any bias or start-up leg, because the PTAT legs
       rise by about half. A budget closed at 27 C breaks.
     - high
     - The budget is closed at ff_rhigh and 125 C with the code trimmed at
       27 C. The core runs at 1 uA to 3 uA per leg, and the cascode bias leg
       is fed from the CTAT loop. ``size`` writes the current of every leg at
       27 C and 125 C for tt, ff_rhigh and ss_rlow, and a unit test holds the
       total.
     - tests/test_sizing.py holds only the square-law worked case and its
       input limits. Signoff holds the PTAT core's own supply in the row
       core_supply at every corner, at 27 C. The per-leg table and the supply
       row are not built yet (pending simbiasarray:size_gmid and
       ref:spec:supply).
   * - 5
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
   * - 6
     - ``trim`` sized the segments after ``tile`` had drawn them, so the
       strings signed off were never sized. ``views`` ran before the
       ``signoff run`` whose values it reads. A ``signoff sim`` call without
       --out emptied build/signoff/ref and erased the sign-off report.
     - high
     - ``size`` sizes the segments and switches from the predicted spread,
       and ``trim`` only chooses and reports codes. ``make`` runs size, tile,
       ``signoff run`` and then views. Every ``signoff sim`` call gets its own
       --out folder.
     - ``make`` runs size, tile, then ``signoff run``, in that order. The
       project makes no ``signoff sim`` call in CI yet. ``trim`` and
       ``views`` are not built yet (pending simbiasarray:trim and
       simbiasarray:views).
   * - 7
     - The plan had higher codes give more resistance, but a set TRIM bit
       turns its nfet on and shorts its segment. The code c that ``trim``
       predicts would appear as 15 - c in the netlist, and the Verilog-A code
       axis and the datasheet's code table would be mirrored while the bench
       search still passed.
     - medium
     - A set bit shorts its segment, so a higher code gives more current. A
       test checks the sign of the step between two codes.
     - Not built yet. The sign test comes with the sizing of the trim
       strings (pending simbiasarray:trim_sizing).
   * - 8
     - A correct start-up nfet that is off carries 2.5e-4 nA at tt and 27 C
       and 3.2e-7 nA at ss and -40 C, which signoff refuses as a likely unit
       slip. Its remedy, as_printed, also drops the check against negative
       values, and a meter wired backwards then reported a start-up device
       held on at 8.9 uA as met.
     - high
     - The bench prints the magnitude of the SUVSS current and lists
       startup.istart_na in as_printed. A second planted fault ties the
       start-up gate on and must fail startup_off.
     - Not built yet. The start-up devices, their bench and the fault come
       with the full block (pending ref:spec:startup_off and
       simbiasarray:fault_startup_on).
   * - 9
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
     - Not built yet. The table runner with its tests comes with the
       production mode (pending simbiasarray:size_gmid).
   * - 10
     - A sweep of nfet_g5v0d10v5 at L = 1, 2, 25 and 4 um in one process
       failed at 25 um, outside the bins, lost the 4 um point too and exited
       0 with two values of four. A parser that pairs values by position
       builds a shifted table without an error.
     - medium
     - Every point is printed with its labels and the parser requires the
       whole grid. Any Error or checkvalid line fails the run whatever the
       exit status. A test with an out-of-bin length must make the table
       build fail.
     - Not built yet. The table runner with its tests comes with the
       production mode (pending simbiasarray:size_gmid).
   * - 11
     - IREF meets the tempco row only because ngspice drops the temperature
       coefficient of res_xhigh_po's body. The plan's PTAT and CTAT sum spans
       0.40 % with the kit's resistor as ngspice evaluates it and 55.18 %
       with the card's tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² applied to plain
       resistors. The three outputs at 125 C go from 15.06 uA to 20.82 uA.
     - high
     - R_P and R_C use a resistor, or a series pair of opposite
       coefficients, whose card coefficient is small. The tempco and supply
       rows are held both with and without the card's coefficients.
     - Open. The study in doc/card_tc_study.md (``python3
       studies/card_tc_sum.py`` with PDK_ROOT set) shows the case and gates
       nothing (pending simbiasarray:review:card_tc).
   * - 12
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
