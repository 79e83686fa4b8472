Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
reading of the plan and the specification added four cases (DR8 to DR11). The first cut was then
reviewed again, which added the cases of the last section. Each case below was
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
