Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
reading of the plan and the specification added four cases (DR8 to DR11). The first cut, the
signed-off filter and the plan of the automatic tuning were each reviewed again, which added the
cases of the later sections. Each case below was
worked by hand on the plan's numbers. The table gives the fix taken in the circuits and the bench
or run that now covers it. Figures quoted under status come from schematic runs of
``signoff sim signoff/pudrix.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - Noise of 30 nV/rtHz per cell or more once re1 and the base and emitter resistance of the
       translinear devices are counted, which gives about 420 uV at fast_hot after trim.
     - high
     - R1 of 1.5 kohm (X = 0.30 V). Q3 to Q6 each built from two npn13G2 of eight emitter units,
       so their base resistance noise is halved against one device.
     - Row noise after trim at every corner (``trim.noise_uvrms``), and the breakdown by device
       in the datasheet (``make noise-breakdown``, schematic at typical).
     - met at three corners, breakdown recorded
   * - DR2
     - The RANGE switch zero lowers the 10 MHz cutoff by 100 fc/fz percent, and the on-resistance
       of the sg13_hv NMOS rises about 1.55 times from 27 C to 125 C.
     - high
     - Equal R C on every bank with the zero at 1.0 GHz or more at ss, 125 C and 3.0 V. Each bank b
       is made 1.22 % smaller so that the ranges stay 2:1 at 27 C.
     - Rows f3db_10 and f3db_20 at every corner. The crossing at ss, 125 C and 3.0 V was run on
       pudrix_caps alone (zero at 1.10 GHz).
     - met at three corners
   * - DR3
     - With the off bank's bottom plate at VDD, closing the switch drops every node by VDD/2 and
       puts about 2.2 V across Q1 and Q2.
     - high
     - The off bottom plate rests at VSS through the switch's own leakage, so closing the switch
       moves only its channel charge.
     - Project rows range_toggle_vce and range_toggle_settle at every corner.
     - met at three corners
   * - DR4
     - Two 200 kohm rhigh sense networks on a node lose 3.6 to 4.5 % of gm at fast_hot.
     - medium
     - Sense resistors of 1 Mohm rhigh, bypassed by 96 fF of MIM, and PMOS loads of 1 um length
       behind 6 kohm of degeneration.
     - Project row integrator_gain (each node's DC gain, at least 50) at every corner, and rows
       function, group_delay_10 and group_delay_20.
     - met at three corners
   * - DR5
     - Q3 and Q4 diode-connected on a VD rail would make VD source every cell's IE1, which needs a
       regulator that no bench covers.
     - medium
     - Q3 and Q4 have their collectors on VDD and bases on VD, so VD supplies base current only.
       VD, VB and VCM are ratio-defined drops from an untrimmed VREF loop.
     - Row vce_max at every corner and the startup bench.
     - met at three corners
   * - DR6
     - An input common-mode window of 0.1 V with VD - VCM down to 0.45 V leaves 0.25 V across Q1
       and Q2 of the input cell.
     - low
     - Input common mode of VCM +/- 50 mV, with VCM brought out as a pin, and VD - VCM of 0.5 V or
       more at every code (0.515 V at least in the bias block's own runs).
     - Project row thd_common_mode, the thd bench with the input common mode 50 mV above VCM at
       slow_cold and fast_hot, whose figures the datasheet carries.
     - met at both corners
   * - DR7
     - The CI time was undercounted at 44 CPU-minutes.
     - low
     - Per-bench budgets kept and mismatch samples run as separate runs.
     - ``.ci/run`` prints its wall time, and the README records it.
     - covered
   * - DR8
     - The off bank still loads its node through its pull-down, so near DC it counts whole. A delay
       measured from 1 MHz hides a DC delay that belongs to the 10 MHz range.
     - high
     - No pull-down resistor. The off switch's leakage holds the plate, with its corner with the
       bank near 1.2 kHz at fast_hot and below 10 Hz at the other corners. The group delay is
       referred to its value at 10 kHz, and the AC sweeps start there.
     - Rows group_delay_10 and group_delay_20 at every corner. The measurement's own test feeds
       it a response whose delay doubles below 20 kHz.
     - met at three corners
   * - DR9
     - Trim codes in equal steps of 4.29 % quantise by up to 2.46 %, which takes the 10 MHz
       budget past 5 %.
     - high
     - Codes in an equal ratio of 1.0441 from 0.85 to 1.15, from taps of a geometric resistor
       string, so the quantisation is 2.16 % at every code.
     - Rows f3db_10 and f3db_20 at every corner, and the tests of ``trim_factor`` and
       ``predict_code``.
     - met at three corners
   * - DR10
     - VD and VCM need a second, untrimmed VREF loop that no bench breaks.
     - medium
     - pudrix_bias holds two loops, the IE1 regulator and the rail loop. Each brings its
       amplifier output and pass gate out as two ports that the top level joins.
     - The biasloop bench breaks each loop in turn with the six cells connected, at codes 0 and 7,
       and prints the lowest margin.
     - met at three corners
   * - DR11
     - THD judged at code 4 misses the extra distortion of a slow part run at code 6 or 7.
     - medium
     - The thd bench first runs the trim search at 27 C and 3.3 V with the corner's models and then
       measures THD with the chosen code.
     - Row thd at every corner.
     - met at three corners

Review of the first cut
-----------------------

The first cut was run apart from the project's benches, on an AC, noise and operating-point deck of
the whole IP at the three corners and the seven crossings. Its cases are DR12 to DR17. The change to
the off bank that DR12 needs alters the plan, so that change was reviewed again before it was
built, by a reviewer given only the specification and the changed part of the plan. Its cases are
R1 and R2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR12
     - The group delay rows say "from DC", and the trim bench measured from 10 kHz. Below about
       1 kHz the off bank came back through its switch's leakage, so at fast_hot, code 4, 20 MHz
       range the delay was 25.3 ns at 1 Hz against 12.9 ns in the band.
     - high
     - Each bank-b bottom plate is tied to its own node by a minimum sg13_hv PMOS on the RANGEON
       line, about 66,000 times the off switch's conductance at fast_hot, so an off bank carries
       no signal charge at any frequency. How the bank closes is case R1.
     - Rows group_delay_10 and group_delay_20 at every corner, with every AC sweep from 1 Hz and
       the deviation referred to the lowest point. The measurement's test feeds it a doublet at
       300 Hz on a 1 Hz grid, which must show, with its sign.
     - met at three corners
   * - DR13
     - Ripple rejection of 36.04 dB against 36 dB at the worst of 20 samples. The BIAS1 ripple
       became differential through the DC imbalance of DR17.
     - high
     - DR17 first. The supply bench then ripples each block's supply alone, and showed no gate line
       that needs more filtering (the worst of 20 samples at typical rejects 50.9 dB with only pudrix_bias rippled, 50.8 dB with only the six cells, 58.8 dB with only the buffer and 78.6 dB with only the pins).
     - Row ripple_rejection and its stretch row over 20 samples, and the supply bench.
     - met, stretch met
   * - DR14
     - Q5 and Q6 at 0.27 V collector-emitter at fast_hot and 0.28 V at ss, 125 C and 3.0 V.
     - medium
     - VB raised so that VD - VB is 0.218 V, which leaves Q5 and Q7 equal at 125 C and each
       0.36 V or more at DC. VD - VCM fell from 0.52 to 0.46 V to pay for it. Q1 and Q2 run
       at an eighth of the quad's current density, so they still see 0.51 V or more at DC.
     - The thd and range_toggle benches print the lowest collector-emitter voltage beside the
       largest, at every corner and crossing.
     - met at DC; 0.22 V at least during the range edge
   * - DR15
     - Common-mode loop margin of 54.4 degrees at fast_hot against the 60 degree design target.
     - medium
     - 0.3 pF across the common-mode pair's degeneration puts a lead zero near 33 MHz. More
       degeneration, tried first, starved the pair's sink at slow_cold.
     - Rows cm_loop_pm and cell_cm_loop_pm at every corner, and the crossing runs.
     - met at three corners
   * - DR16
     - No crossing was run on the whole IP.
     - low
     - ``make crossings`` runs the trim and thd benches and each block's shortest bench at the seven
       crossings and writes the table of the crossings document.
     - The crossings document.
     - recorded
   * - DR17
     - The kit draws every npn13G2 instance's area apart whatever its Nx, so Q3 to Q6 of two
       instances each left 139 mV of output offset (sigma) and, after trim, one sample in eight out
       of both cutoff rows and six in eight out of the group delay rows.
     - high
     - Q3 to Q6 each built from 32 independent single-emitter instances. Sixteen, tried first, left
       one sample of eight at 3.02 % group delay. Q1 and Q2 stay at two instances each, because
       their offset of about 2.5 mV is small beside the quad's.
     - Project rows f3db_10_mismatch, f3db_20_mismatch, group_delay_10_mismatch,
       group_delay_20_mismatch (8 samples), output_offset and output_offset_sigma (20 samples),
       all at typical, and ``make mismatch`` over 20 samples.
     - met
   * - R1
     - A slow edge on the switch gate does not slow the bank's charge. The plate falls in 37 to
       55 ns once the gate passes about 0.75 V, with up to 632 uA a side against 400 uA loads.
       The node common mode dips to 1.41 V and Q1 sees 1.9 to 2.1 V.
     - high
     - When RANGE rises, a small NMOS walk in series with a BIAS2 sink takes each plate down to VSS
       in 1.3 to 1.8 us. A 1.1 pF timer in pudrix_pins, discharged from the same BIAS2 line,
       closes the main switches 2.6 us after the edge, with a gate edge of about 100 ns. The
       switch gate is the NOR of RANGEB and the timer, so RANGE falling opens the switches at once,
       and RANGEON is a NAND that lets the ties on only once the switches are off.
     - Row range_toggle_vce and range_toggle_settle at every corner, and range_toggle at ff,
       -40 C, 3.6 V and at ss, 125 C, 3.0 V.
     - met at three corners and both crossings
   * - R2
     - The tie PMOS adds its drain capacitance to its node, about 3 % of node 3's bank a.
     - low
     - The tie is a minimum device, and bank a is sized by ``pudrix/capacitors.py`` with the ties
       in place, on the drawn cell's extraction.
     - Rows f3db_10, f3db_20, group_delay_10 and group_delay_20 at every corner.
     - met at three corners

The same review found what holds: a tie 20 times more conductive than the off switch at ff and
125 C leaves no DC load and no effect on the 10 MHz range, and opening the switch is benign, with
the plate settling again in 14 to 39 us.

The statuses of DR12 to DR17, R1 and R2 rest on these runs. The rows named under "Test or run"
were met in ``signoff run signoff/pudrix.toml`` on the schematic, and again with the extracted
pudrix_gm in all six positions once the cmloop bench gave each code and range an ngspice of its
own. On the extracted cell the worst ripple rejection of 20 samples is 46.65 dB. The
per-block ripple figures of DR13 come from the supply bench over 20 samples at typical, on the
schematic before the off-bank change. The figures of DR14 come from an operating-point deck of
the whole IP at code 4 and from the range_toggle bench on the extracted cell at ss, 125 C and
3.0 V. The crossings of DR16 and R1 are those of the crossings document, on the extracted cell,
and the mismatch spread of DR17 is in the same document.

Review of the signed-off filter
-------------------------------

The signed-off filter was run apart from its own benches, on the held-out AC, noise and
operating-point deck of the whole IP with the extracted cell at fast_hot and at the seven crossings,
and its waveforms and netlists were read. Its cases are DR18 to DR21. The fix of DR20 and the
power-down and tuning DAC of the next section change the bias block, so they were reviewed again
by a reviewer given only the specification and the changed part of the plan, who worked cases by
hand and with single-device decks of the kit. Its cases are C1 to C5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR18
     - The behavioural model's ripple record is about 10 dB optimistic at 2 MHz, its supply path is
       a conductance fitted at one frequency, and model and transistors were compared on different
       mismatch draws.
     - high
     - Each supply path of the model is fitted over 100 kHz to 50 MHz as a rational function, with
       the supply's modulation of the gain, the common-mode paths and the cell's offset current. The
       cells are characterised inside the psrr deck, with the six cells last in every netlist, so
       the kit draws the same mismatch for model and transistors.
     - ``make model-ripple``, 20 samples at typical, recorded on the behavioural model page with
       the cause of the larger gaps.
     - within 3 dB in 16 and 14 of 20 samples, worst 47.0 against 44.9 dB
   * - DR19
     - The function bench took about 29 minutes a corner in CI and needed an hour.
     - high
     - The deck runs 2.5 us at a 0.5 ns maximum step with four nodes saved and fits both tones over
       the last microsecond, which the bench refuses if the output common mode is still settling.
       The extracted cell's shorted dummies cost about a fifth of the time and were kept, since they
       belong to the drawn cell's matching.
     - Rows function and function_typical at every corner, the README's wall time of the last
       clean run, and its table of whole-IP transients.
     - met
   * - DR20
     - Q5 of a node 3 cell at 0.314 V at DC at fast_hot, 0.27 V under the full-scale tone and
       0.22 V while RANGE walks.
     - medium
     - The rail chain's sense resistor is half rsil, so the drops below VD fall by about a tenth at
       125 C and rise by as much at -40 C, while the rsil drop to VD holds VCM. VB sits 0.199 V
       below VD at 27 C. Moving VB by up to 75 mV at fast_hot changed THD by 0.25 dB and the 4 MHz
       gain by 0.002 dB, with Q7 at the tone's peak from 0.35 V down to 0.24 V, and by 0.06 dB and
       0.0004 dB over +/-25 mV at ss, 125 C and 3.0 V.
     - Project rows thd_vce_dc (0.35 V), thd_vce_min (0.30 V) and range_toggle_vce_min (0.25 V) at
       every corner, and the crossing table.
     - met at three corners
   * - DR21
     - ``rshunt=1e10`` puts 100 pS on every node, including the start-up and offset benches, where
       a leak can hide a zero-current state.
     - low
     - No change. The startup and offset benches were run without the option over 20 samples at
       tt with the bias block of this section (``signoff sim`` on a copy of the configuration
       whose options leave out ``rshunt``). They gave 0.88 to 0.90 us of start-up, 6.51 to 6.54 mA
       and an offset of 22.81 mV sigma and 56.48 mV at most, against 0.88 us, 6.53 mA, 22.84 mV and
       56.55 mV with it.
     - The run under fix, and the option's comment in the configuration.
     - checked
   * - C1
     - With VD pulled to VSS in power-down, Q3 and Q4 keep their collectors on VDD, so an npn with
       a grounded base and a floating emitter sees 3.5 V collector-emitter at 3.6 V.
     - high
     - In power-down the followers stop and their resistors hold VD, VB and VCM at VDD with no
       current. The buffer's outputs are pulled to VDD, above the followers' bases, instead of to
       VSS, so nothing gives the cells' junctions a path to VSS. Every HBT rests near VDD.
     - Project row pd_vce_max, the largest HBT collector-emitter voltage over power-down and wake,
       at every corner.
     - met at three corners
   * - C2
     - The kit states its npn13G2 model valid from 0.4 to 2.0 V collector-emitter, and the hot
       corners put Q5 at 0.35 to 0.37 V at DC and Q7 near 0.31 V at the tone's peak.
     - medium
     - No change to the cell. The headroom at 125 C is shared by Q1, Q5 and Q7, and their sum is
       set by the quad's current density, which the mismatch rows fix. The dependence runs of DR20
       show gain and THD unchanged down to 0.24 V within the model, and the datasheet states the
       model's range as a limit.
     - The runs of DR20, and the datasheet's deviations.
     - recorded
   * - C3
     - The plan's operating-point table shows fast_hot at code 4 and the ff crossings at code 1.
     - none
     - No fault. The table's fast_hot row was taken at code 4, which gives Q5 the least room, and
       every trimmed bench at fast_hot uses the code that its own trim search picks (code 1).
     - Rows thd_vce_dc and thd_vce_min at the trimmed code.
     - no change
   * - C4
     - The function bench's fit window opens 0.5 us after the ramp, and a common mode still
       settling would leak into a fit over two periods.
     - medium
     - The post refuses a record whose output common mode moves by more than 20 mV inside the fit
       window, so an unsettled run fails instead of giving a figure.
     - The function bench at every corner, and the post's test with a late common mode.
     - met at three corners
   * - C5
     - A wake from a short power-down starts from the active voltages, while a long one starts
       where leakage leaves the floating nodes.
     - low
     - The pd bench starts from an operating point solved with PD high, which is the leakage
       equilibrium of the simulator, and PD falls 4 us later.
     - Rows wake and pd_current at every corner, with the nodes held by the sign-off shunts. A
       short power-down has no bench.
     - met at three corners, long power-down only

Review of the tuning plan
-------------------------

The plan's automatic tuning was reviewed before any of it was built. Its cases and the runs that
must cover them are below. T1 is measured. T2 to T5 wait for the tuning loop, so they stand as not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The tuned cutoff's budget does not close if one cell's transconductance spread is near 2 %
       sigma, since the master adds its own spread to the filter's.
     - high
     - The master's instance count is chosen from the measured spread of one cell, with TRIM as a
       signed test-time offset if the budget still does not close.
     - One extracted pudrix_gm on the real bias block over 20 mismatch samples at typical
       (``make mismatch``, bench cell_gm), recorded in the crossings document.
     - 1.61 uS sigma, 0.53 %
   * - T2
     - With VDDD absent or late the code and the master's phases are undefined, and with VDD late
       the search ends at a rail code.
     - high
     - A VDD-side selector gives the DAC code 9 TRIM without VDDD or in reset, a VDD power-on
       signal holds the logic in reset, and every shifter is defined with either supply absent.
       The DAC and its code 9 TRIM exist now.
     - A sequence bench with VDDD late, VDD late and VDDD absent.
     - not built yet
   * - T3
     - The output chopper's charge, skew between the window's edges and unequal integration periods
       each cost about 1 % of cutoff.
     - high
     - Cm and k sized on the extracted master, every phase from one clock edge through identical
       shifters, and the shifters' worst case in the crossings.
     - Rows tuned_f3db_20 and tuned_f3db_10 at every corner and the crossing table.
     - not built yet
   * - T4
     - The search trusts every decision, so a wrong first one or a stopped clock costs tens of
       microseconds with LOCK already high.
     - medium
     - The master stays biased in every mode but power-down, the logic waits after every code change and mode
       edge, drops flagged decisions, and raises LOCK only after the tracking has reversed once.
       The DAC settles to 0.1 % within 0.19 us of a one-code step at every corner.
     - The logic's self-checking bench and row lock_us.
     - not built yet
   * - T5
     - The master's 400 ns pattern puts lines in both passbands, and a tracking limit cycle moves
       a large offset by a third of a millivolt.
     - medium
     - Every line from 100 kHz to 40 MHz is held, tracking after LOCK steps only with hysteresis,
       and the master's bias taps are filtered locally.
     - Row spur_uv, at typical and in a mismatch sample with a large offset.
     - not built yet

Review of the tuning design
---------------------------

The design of the tuning loop as it was about to be built (the Automatic tuning document) was read
with the specification by one reviewer who had no part in it, by hand calculation and with no
simulation. The reviewer confirmed the DAC arithmetic, the swing of the integrated charge, a lock
of 15.2 us at worst with a wrong first decision, the IE1 loop's settling and the wake inside the
waits, the chopping on rising edges only, hold leakage and kT/C far below one code, the mismatch
budget of 4.0 % against the specification's 5 %, and the down-shifters' safe level without VDD.
Each case below changed the design before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - NMOS switches at VCM, 2.1 V at a 3.0 V supply, have almost no overdrive, so the choppers,
       the preset and the comparator's swap do not close at slow_cold.
     - high
     - Every switch at a node near VCM is an sg13_hv PMOS with its gate taken to VSS, and the
       comparator's input pair is NMOS.
     - Rows tuned_f3db_20 and tuned_f3db_10 at slow_cold.
     - not built yet
   * - U2
     - A dead band made by the comparator's own offset can be narrower than one code step, which
       gives a two-code limit cycle of about 250 kHz and a line of about 640 uV at the output.
     - high
     - The presets alternate at k vT (1 + h) and k vT (1 - h) with k vT h at 0.6 of a code step,
       and once locked the logic steps only when both slots at one preset agree, so the dead
       band is at least 0.6 of a step to each side whatever the comparator's offset.
     - The logic bench's no-dither case over comparator offsets of plus and minus 1.5 steps, and
       row spur_uv.
     - not built yet
   * - U3
     - A power-on signal taken from the IE1 current falls in power-down, so the logic resets and the
       code is lost, and relocking takes longer than the wake limit.
     - high
     - The VDD power-on detector is self-biased and stays on in power-down.
     - The logic bench's PD cases, and rows wake and pd_current.
     - not built yet
   * - U4
     - A local bias filter slow enough to stop the master's switching leaves a 16-code search step
       unsettled after the one-slot wait.
     - medium
     - The filter's time constant is at most 0.1 us.
     - Row tuned_f3db_20 at slow_cold and row spur_uv.
     - not built yet
   * - U5
     - Unequal delays of the up-shifters and of the input and output choppers make the window
       differ from two clock periods by 1 % of cutoff a nanosecond.
     - medium
     - The phases are retimed on VDD by flip-flops on one edge of the up-shifted CLK, and one line
       drives both choppers of a period.
     - Rows tuned_f3db_20 and tuned_f3db_10 at every corner.
     - not built yet
   * - U6
     - A comparator that subtracts two 215 mV differences loses its gain or puts a pair's gain
       ratio into k.
     - medium
     - The plates are preset to minus k vT from the tap string, so the comparator reads zero at
       lock with one input pair, and k stays a resistor ratio.
     - Rows tuned_f3db_20 and tuned_f3db_10.
     - not built yet
   * - U7
     - With VDD up and VDDD late the logic's flip-flops start unknown and can raise LOCK with a
       random code.
     - medium
     - A VDDD detector at about 1.0 V with hysteresis joins the VDD power-on signal as the logic's
       reset, and the selector keeps 9 TRIM until 4 slots after the reset is released.
     - The sequence bench's VDDD-late case and the logic's reset test.
     - not built yet
   * - U8
     - A return from AUTO low or PD restarts the doubling tracking, so decisions taken while the
       bias recovers move the code by up to 7 steps.
     - medium
     - A loop that was locked resumes the locked votes from the held code.
     - The logic bench's return cases with a lagging master.
     - not built yet
   * - U9
     - The clock's up-shifter keeps toggling in power-down and takes several microamperes.
     - low
     - CLK reaches the up-shifter through a kit AND gate with PD.
     - Row pd_current with CLK running.
     - not built yet
   * - U10
     - A k from the plan's round numbers puts the tuned code near 52, about 10 codes from the top.
     - low
     - k is set on the extracted master so that the loop settles near code 36 at tt.
     - Figure tune.code at every corner, at least 4 codes from either end.
     - not built yet

Review of the window timing
---------------------------

Removing the phases' retiming on VDD changed the design again, so one reviewer with no part in it
read the specification and the Automatic tuning document, by hand calculation alone, before the
change was built. The cases below are its findings. None has a run yet, because the whole IP with
the tuning blocks is not yet simulated (see the Automatic tuning document, Status).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - A detector timing WINDOWP or WINDOWN trips in every slot, since the two periods make one
       window of 100 ns.
     - high
     - The detector times the 300 ns from one preset to the next and trips near 600 ns.
     - Shift bench figure lost_ns, and the logic bench's clock-stop case.
     - built, shift bench not rerun
   * - W2
     - The straight and crossed switches can overlap at the change from period 3 to period 4, and
       10 ps of overlap loses about half a code.
     - major
     - Each window's gate takes the other window's shifter node, so the crossed switches close only
       once WINDOWP's shifter has fallen back.
     - Rows tuned_f3db_20 and tuned_f3db_10.
     - not built yet
   * - W3
     - The window's length follows the shifter's rise against its fall.
     - major
     - Period 3 runs between two fast edges and period 4 between two slow edges of identical
       shifters, with the master's input at the centre in the gap.
     - Rows tuned_f3db_20 and tuned_f3db_10 at the shifters' crossing.
     - not built yet
   * - W4
     - The shifters' mismatch makes periods 3 and 4 differ.
     - major
     - Shifter sizes with a large pull-down to load ratio.
     - Mismatch run of the tuned cutoff.
     - not built yet
   * - W5
     - One missed clock edge stretches one period and is not flagged.
     - medium
     - Accepted: a missed edge is outside the clock's own specification.
     - none
     - open
   * - W6
     - A clock that stops in the hold or during the search is not flagged.
     - medium
     - The detector times the preset, which covers periods 3 to 8.
     - Logic bench clock-stop case.
     - built
   * - W7
     - The detector's BIAS2 sink can kick the filter's bias line.
     - minor
     - The sink is never gated, and the preset only refills the capacitor.
     - Row spur_uv.
     - not built yet
   * - W8
     - The flag is asynchronous to CLK and only the logic's preset may clear it.
     - minor
     - The flag is cleared by the logic's preset line alone.
     - Logic bench.
     - built
   * - W9
     - The drive of one gate by two shifter outputs is not defined.
     - minor
     - Each gate has one driver fed by a three-input NAND.
     - Shift bench.
     - built, shift bench not rerun
