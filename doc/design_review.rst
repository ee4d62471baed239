Design review
=============

The plan was reviewed before design work, and its later parts again once
the first cut met every row, by reading it against the specification, the
locked rows and the kit's model cards, and working concrete cases through
it by hand. Nothing was simulated in the reviews themselves.
Each finding that held is kept here with its failing case, its severity,
the fix taken and the bench, row or run that covers it. The second review's
cases were each checked afterwards by the shortest simulation that shows
them, as given in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At the res-high corners (1.62 V) the THD peak is near 1.45 V while the
       output PMOS sources about 160 uA with 0.17 V across it, so a device
       sized for 0.2 V of Vdsat at 130 uA enters triode on every peak. With
       the silicon temperature coefficient of xhigh_po at -20 C the peak
       reaches 1.59 V and clips.
     - serious
     - R1 uses the same res_xhigh_po unit as Rf and R2 is res_high_po, so the
       transimpedance temperature coefficient nearly cancels. The output
       PMOS is sized for Vdsat under 0.12 V at 165 uA.
     - ``thd`` at ss_cold and ss_hot, and at the crossing corners (Crossing
       corners, section Channel rows); the silicon temperature coefficient
       with the model (pending)
   * - DR2
     - An lvt pair at 0.3 V with an NMOS mirror load leaves its output near
       0.6 V, far below the gate voltage that the output PMOS needs, so the
       output goes to the top rail.
     - serious
     - Stage 1 of out_amp is folded into NMOS sinks with a PMOS load. The
       output PMOS mirrors a PMOS biased at a known current, and the path to
       the output NMOS is non-inverting.
     - ``function`` at every corner; quiescent current in the out_amp block
       bench
   * - DR3
     - A model that keeps the xhigh_po temperature coefficient, compared
       with a simulator that drops it, misses the 10% bandwidth row at three
       corners by construction.
     - serious
     - The compared model instance uses the simulator's resistor law. The
       silicon values are printed separately and not compared.
     - ``model_bandwidth`` (pending, model not built)
   * - DR4
     - A pfet_01v8 TIA pair at 0.3 V leaves its tail about 0.2 V at ss_cold
       and 1.62 V. An lvt pair would leave about 0.14 V over its NMOS mirror
       at ff_hot.
     - serious
     - The TIA pair is pfet_01v8 with its well on the common source and a
       wide tail. The out_amp pair is lvt and folded.
     - ``function``, ``tia_loop``, ``out_loop`` at ss_cold and ff_hot; the
       headroom print at ss_cold and ff_hot
   * - DR5
     - With beta of 1/4 and a 1 MHz crossover the out_amp needs more output
       transconductance than its current gives, so its margin is near 50
       degrees.
     - serious
     - The out_amp crossover moves to about 0.4 MHz.
     - ``output_phase_margin``
   * - DR6
     - With a mirror-set class-AB output the output NMOS current halves at
       full scale, and the boosted pole with it. A loop bench at zero
       photocurrent never sees the lower margin.
     - serious
     - Both loop benches measure at 0 and at 1 uA and print the lower
       margin.
     - ``tia_phase_margin``, ``output_phase_margin``
   * - DR7
     - Closing the out hold at once at full scale dumps 0.5 nC from the
       500 pF load into vref, kicking vref and pd by 0.1 to 0.25 V.
     - serious
     - Power-down is sequenced: sleep holds pd and stops the TIA at once,
       sleep_late stops out_amp and the bias and closes the out hold about
       20 us later.
     - ``function`` powers down at full scale; rows ``vref_peak`` and
       ``hold``
   * - DR8
     - A start-up device that never turns off adds the same current after
       both ramps, so ``idd_ratio`` stays near 1.
     - minor
     - The bias bench holds the reference current at 1.98 V within 5% of
       that at 1.62 V.
     - row ``bias_line``; planted fault ``fault_startup_left_on``
   * - DR9
     - Cox W L = Cpd/3 needs about 2000 um2 of gate, not 1500, and the white
       noise term left out en/Rf.
     - minor
     - The pair has about 2000 um2 of gate a side.
     - ``noise``
   * - DR10
     - The worst simulated transimpedance was overstated by 0.2 dB.
     - minor
     - Budget corrected.
     - ``transimpedance``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The power-down delay runs on the bias current that sleep_late turns
       off. Charging stops with the delay node floating at the threshold,
       and leakage can make sleep_late fall, restart the bias and open the
       out hold. A start-up that waits for en leaves the delay without
       current after a supply ramp with en low, so the out hold never closes
       and the load pulls out to ground.
     - serious
     - A keeper pulls the delay node to its rail once sleep_late rises and
       is released only by en. Start-up is allowed whenever sleep_late is
       low.
     - rows ``relapse`` (supply bench, 2 ms power-down) and
       ``lowen_hold`` (startup bench, 1 ms ramp with en low)
   * - R2
     - No row judged that pd and out are held at vref in power-down, nor
       the 100 uA peak promised to the vref source. A weak out hold switch
       at ss_cold leaves out 100 mV low while every locked row passes.
     - serious
     - Project rows ``hold`` (larger settled deviation of pd or out from
       vref, both power-downs, at most 10 mV) and ``vref_peak`` (at most
       100 uA), at every corner. The first cut drew up to 359 uA from vref
       at wake-up; a slow TIA bias release with a pd hold that waits for
       the input pair, and in out_amp a slowed hold gate and a wake-up
       latch, bring it within the limit (see the design failures).
     - ``function``
   * - R3
     - The out_amp probe between fb and inn treats the Miller loop through
       Cm as part of the forward path, so an inner loop with 14 degrees of
       margin still reads 87 degrees outside.
     - serious
     - The output end of Cm is a port of out_amp (cm), joined to out in the
       top. The out_loop bench also breaks cm from out, at 0 and 1 uA, and
       reports the lowest margin of the four.
     - ``output_phase_margin``

Review of the drawn core, faults, crossings and model
-----------------------------------------------------

This review read the later parts of the plan (drawn core, planted faults,
crossings and model) against the specification, the locked rows, the
netlists as built and the sign-off command's manual, again by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - A strap across one R1 unit leaves one 6.74 um unit where the
       schematic has two in series, and raises the gain from 4 to 7. The
       out_amp margin row cannot catch it, because beta falls and the
       margin rises. A bench that probes unlabelled internal nets would
       stop with an ngspice error under a layout fault, and a crash is no
       catch.
     - serious
     - The layout fault is aimed at ``lvs``, with a build step that writes
       the GDS again in the copy. Every pin and every internal net that a
       bench probes is labelled on metal in the top cell, and
       ``out_amp_loop`` probes ports only.
     - the layout ``[[fault]]`` of the out_amp configuration
   * - DR12
     - ``res_xhigh_po`` is silent in ``.noise``, so a model fitted to the
       raw spectrum reads about 40% below the ``noise`` row.
     - serious
     - The model's Rf and R1 make their own thermal noise, and only the
       amplifier's white and 1/f terms are fitted, after the same 4kT/R
       addition that the ``noise`` bench makes.
     - the model bench (pending, model not built)
   * - DR13
     - A linear model cannot show THD, and at 2 uA it would put out above
       the supply with no recovery. No bench stepped the input.
     - serious
     - A ``step`` bench steps the photocurrent by 1 uA and by a 2 uA
       overload, each way, on transistors. The model gets smooth output
       limits, and THD against level stays on transistors.
     - row ``step`` at every corner; the THD and overload records (pending,
       with the model)
   * - DR14
     - With every Cf unit doubled, the fitted model follows the faulted
       circuit, so ``model_bandwidth`` still passes.
     - serious
     - That fault names ``spec:bandwidth``, and the model bench prints its
       own bandwidth, held by a project row of at least 40 kHz.
     - the model-figure ``[[fault]]`` (pending, with the model)
   * - Minor
     - ``at`` sets supply and temperature but not res or cap, so the
       crossings cannot be rows of the sign-off configuration.
     - minor
     - The crossing corners are a configuration outside ``signoff/``
       (``bench/crossings.toml``), run by ``make crossings``.
     - the crossing run (Crossing corners)
   * - Minor
     - The model's comparison must not reuse the block runs that it was
       fitted to.
     - minor
     - The model bench runs the whole channel's AC itself.
     - the model bench (pending)
   * - Minor
     - LVS drops a dummy only if all of its terminals are on one net.
     - minor
     - Every dummy of the drawn out_amp has all of its terminals on vdd or
       on vss.
     - ``lvs`` of the out_amp configuration
   * - Minor
     - tia_feedback kept two ports, vref and sleep, that nothing used.
     - minor
     - Its ports are now pd, tia_out and vss.
     - every channel bench
   * - Minor
     - The README gave the ``res_xhigh_po`` noise check as a 10 kOhm unit,
       while the deck compares 250 kOhm of each resistor.
     - minor
     - Wording corrected.
     - ``xhigh_noise``

Review of the gain ranges
-------------------------

The ranges and the drawn macro were added to the plan later and read by one
reviewer against the specification, the plan's new sections and the
netlists as built, again by hand calculation from the netlists and the
model's fitted parameters. The last row was found afterwards in the first
simulations of the ranges, which the review had not worked through. Every
row named in the last column was met at every corner in the CI run on
commit 8b26edd, and again in the sign-off run on e7f465a (records document,
Channel sign-off run), and the records of ``make ranges`` are in the
records document (Ranges 1 and 2).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - In range 2 every voltage noise at tia_out or out is divided by
       40 kOhm, so R1 through R2, the TIA's white and 1/f noise and
       out_amp's own noise each come near the 257 pA of 10 kOhm, about
       760 pA in all at tt. The noise bench also took R1 as 2/25 of Rf,
       which is 0.8 kOhm in range 2, and would have shown R1's term at a
       fifth of its size.
     - serious
     - Range noise limits from the whole budget, 300 pA in range 1 and
       1200 pA in range 2, both a better dynamic range than range 0's. The
       noise bench measures the range's own Rf from spare xhigh_po units,
       and R1 and R2 from spare units of out_amp's own.
     - rows ``range1_noise`` and ``range2_noise`` (``noise`` at ranges 1
       and 2, every corner)
   * - DR16
     - TIA stage 2 has a 40 uA load, so at 25 uA of output the drive
       device keeps 15 uA and half its gm, and a 50 uA overload opens the
       loop. A hand estimate gave 28 degrees at full scale in range 2, and
       more Cf alone raises the crossover with the feedback factor.
     - serious
     - rng1 adds 60 uA of stage-2 load and 8.2 pF of Miller capacitance,
       both switched in tia_opamp, beside 21.25 pF of Cf. The loop is read
       at 0 and full scale in each range.
     - rows ``range_tia_phase_margin`` and ``range_supply_active``; the
       overload steps of ``make ranges``
   * - DR17
     - The 1.5 kOhm pd hold gives 25 to 37 mV at 25 uA in power-down, and
       cannot simply be widened, because the TIA's wake-up charge reaches
       vref through it.
     - serious
     - A second hold path of two 20 um devices for the lower ranges, with
       range 0's hold unchanged. vref is rated 80 uA steady.
     - rows ``range_hold`` and ``range_vref_peak`` (``function`` at full
       scale in ranges 1 and 2)
   * - DR18
     - The range rows add about 16 runs a corner, and the drawn blocks
       their own configurations, so CI would grow towards 75 minutes on
       8 cores.
     - serious
     - CI runs the range rows of ``ac``, ``noise``, ``tia_loop``, ``thd``,
       ``function``, ``supply`` and ``range_change``; the wake-up, steps
       and the loop at code 10 are ``make ranges``. The drawn input pair
       is to be a few wide units.
     - the processor time of each bench, in the records document (Bench
       cost)
   * - DR19
     - With the wire loads removed once every block is drawn, the range
       rows would never see the straps between the blocks.
     - minor
     - The wire loads stay in the benches' channel (``humtia_open``), to be
       taken from the macro's extraction when it is drawn.
     - ``macro_ac`` (pending, macro not drawn)
   * - Range 1 hold
     - The plan gave the second pd hold to range 2 only. In range 1 the
       5 uA of full scale through the 1.5 kOhm hold held pd 7 to 11 mV off
       vref, and out followed it four times over, so closing the out hold
       drew up to 183 uA from vref (see the design failures).
     - serious
     - The second hold is gated by rng0, so ranges 1 and 2 both have it,
       and tia_opamp takes rng0 as well as rng1.
     - rows ``range_hold`` and ``range_vref_peak`` at range 1

Repairs found after the ranges
------------------------------

Two findings came from reading the ranges as built and from measuring the
cost of a sign-off run, before the other blocks were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR26
     - At the invalid code 10 the channel has range 2's Rf, but the second
       pd hold was gated by rng0 alone, so 25 uA in power-down would pass
       the 1.5 kOhm hold alone, 25 to 37 mV off vref by hand estimate.
     - serious
     - A second series switch gated by rng1 in parallel with the rng0 one,
       so code 10 has range 2's hold.
     - the hold at code 10 and 25 uA at every corner in ``make ranges``
       (records document, Ranges 1 and 2)
   * - DR27
     - The benches took 177 processor-minutes a sign-off run (e9e225e),
       about 90 minutes on a 2-core machine before any more block was
       extracted, against CI's 120-minute limit. Most transients took a
       largest step near their sources' edge time.
     - serious
     - Each transient's largest step and length set from what it measures,
       every figure within 1% (0.2 dB, 0.5 deg) of before, or the finer
       step kept; Gear integration where the trapezoidal rule rang onto
       the res_xhigh_po false branch.
     - the processor time before and after, per bench, and the figures
       side by side in the records document (Bench cost)
   * - DR28
     - The model is fitted and compared dark, with ``out`` at ``vref``. With
       the output half way up, out_amp's output stage works at another
       point, and the transistors' bandwidth at half of full scale (the
       ``ac`` row) is 8.5% above the dark one in range 0, 25.5% above in
       range 1 and 8.0% below in range 2 at tt, which the linear model
       does not follow.
     - moderate
     - None yet. The datasheet gives the departure in every range. A
       second rest point at half of full scale in every range would cost
       more than the whole range-0 bench did; an out_amp whose poles
       follow its output level, fitted at two levels, is the fix.
     - the dark bandwidths of ``make model-records`` against the ``ac``
       figures of the same CI run (datasheet, Model)

Repairs found in the drawing work and for the macro
---------------------------------------------------

Three findings came from drawing the blocks and from simulating the
macro as a chip's designer would, before the macro was assembled.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - A transient can settle on a false branch of ``res_xhigh_po``.
       Three ``supply`` runs with the trapezoidal rule at 1 to 5 us steps
       ended with Rf's inner nodes between -26 V and 5.7 GV, and read
       172 instead of 274 uA active and 0.45 instead of 0.18 nA in
       power-down, while every row still met. ``rest_point`` guarded only
       the start of the analysis benches.
     - serious
     - Rf's inner nodes r1 to r24 are labelled in tia_feedback's drawing.
       Every transient deck that reads a current or a settled level saves
       them and out_amp's ``r1_mid``, and ``measure/rails.py`` fails the
       run, naming the node and its voltage, when a saved node ends
       outside -0.5 to 2.5 V. The posts of ``settle``, ``step``, ``thd``,
       ``range_change`` and ``power_on`` call it first, ``function`` and
       ``supply`` have it as their post, and the model bench and
       ``thd_level`` call it on their transients.
     - ``tests/test_rails.py`` (a 5.7 GV node, -41 V, a missing node, a
       cut line, no record), and every such bench in CI; a band narrowed
       in a copy made signoff void the rows of ``function`` and ``wakeup``
   * - DR30
     - The ``function`` bench's largest step of 200 ns stepped across the
       spike in ``vref`` as the out hold closes, 15 to 28 us after ``en``
       falls, where no source edge cuts the step. At ss_hot in range 2 it
       read 60.57 against 59.39 uA with 10 ns steps, and 54.20 uA on a
       netlist that differed only in its node names.
     - moderate
     - The deck keeps its 200 ns largest step and sets ``trtol`` to 1, so
       the step shrinks wherever the circuit moves (3 served until the
       wire loads came from the macro, and then read ss_hot in range 2
       7.7% low). ``range_change`` keeps its deck, because its spikes
       follow its own code edges, which are breakpoints.
     - every peak within 0.15% of a 10 ns run at every corner and range,
       records document, section Time step of the vref peak
   * - DR31
     - A plain ngspice deck that includes the five SPICE files and calls
       the kit's micro-binned library (``libs.tech/ngspice``) stops before
       the run with "could not find a valid modelname" on out_amp's single
       150 um ``pfet_01v8_lvt`` finger, which that library has no bin for.
       The same deck with the combined library runs, and puts ``out``
       0.9951 V above ``vref`` at 1 uA in range 0.
     - serious
     - The README (Using humtia in a design) names the combined library
       with the corner as its section, and the transient settings that
       keep a run off the false branch. The xschem testbench calls that
       library through the kit's corner symbol, and the symbol and the
       Verilog blackbox give the other views that a chip places.
     - ``tests/test_views.py``: the testbench netlisted by xschem, its
       instance pins and library line checked, and its run at tt at 1 uA;
       the micro-binned run of the README
   * - DR32
     - The datasheet allowed an ADC filter up to 500 pF. A bare ADC pin
       leaves out_amp's loop under 50 deg (runs outside the project).
     - moderate
     - The datasheet states the load every figure assumes.
     - none: the benches use only that load
