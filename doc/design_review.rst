Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
reading of the plan and the specification added four cases (DR8 to DR11). Each case below was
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
     - Row noise after trim at every corner (``trim.noise_uvrms``).
     - met at three corners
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
       slow_cold and fast_hot. The datasheet will carry the figures.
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
