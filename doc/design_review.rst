ALDER design review
===================

1 Findings
----------

The plan was reviewed before design work began, from the requirements and
the plan alone, by working concrete cases through it. Each finding below
names a case that fails, how much it matters, the fix taken into the plan and
the bench or run that covers it. A second reading of the plan added cases S1
and S2. A review of the first landing added L1 to L5, and the unary trim
that answers L2 was given to one more reviewer before it was built, who found
T1 to T6. The plan for the drawn comparator, the model and the register's
remaining logic was reviewed before they were built, which added N1 to N5.
N1 and N4 are listed here. N2, N3 and N5 were answered with the drawn
comparator (rows R6, layout and L2). A review of the specification's
landing added B1 to B4, and the plan for holding the trim in conversion was
reviewed before it was built, which added V1 to V4. The status column gives
the result of the covering bench, with the runs in section 2.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Source, gate and top switch in series give a 210 ns tracking loop at
       slow, so a full-scale step reads 4 LSB low, and the gate's
       input-dependent conductance makes a third harmonic near -63 dBc.
     - high
     - Loop budgeted as a whole (gate 15 ns at its weakest input, top
       switch 90 ns, loop 120 ns); the model carries tau(VIN).
     - benches tgate_tau and sample_step, the adc bench's level order,
       the model (tracking term from the gate's measured tau(VIN)), row
       model_tracking
     - see 2
   * - R2
     - An NMOS-input latch sits below threshold at slow behind diode loads,
       and needs 10 ns to 2 us to regenerate.
     - high
     - PMOS-input StrongARM reset low, its VSG equal to the preamp load's;
       long-channel loads.
     - benches latch_cm and decision
     - see 2
   * - R3
     - VCM too low lets the off top switch leak 1 to 3 LSB at fast and hot;
       VCM too high starves the weak-inversion pair at slow.
     - high
     - VCM between 0.45 and 0.50 V from the preamp's gain against VCM at
       slow; NMOS top switch near 0.3 um long.
     - benches preamp_vcm and topsw_leak, the adc bench at fast
     - see 2
   * - R4
     - Stepping the trim until the decision flips can keep a code a whole
       step away, and the held correction then drifts past 1.5 mV when hot.
     - medium
     - Both bracketing codes are bisected and the nearer kept; every run
       starts in reset, and trim and check share one session.
     - tests/test_trim.py, the offset bench
     - see 2
   * - R5
     - A bias branch on VREF turns the reference's source resistance into a
       gain error of 2.4 to 3.8 LSB at the ends of the range.
     - high
     - Preamp bias from VDD; VREF carries only the DAC charge; bench network
       stated (10 ohm, 100 nF).
     - the adc bench's vref_droop_mv
     - see 2
   * - R6
     - The planned noise fault could not fail, and 10 kHz is not coherent
       in 4096 points at 200 kS/s.
     - medium
     - Trim slip as the circuit fault; sine at bin 205 (10.009766 kHz).
     - fault trim_unit_double (trim_step row, on the schematic and the
       layout alike); tests/test_model.py (bin 205, off-bin and shared-factor
       records fail)
     - see 2
   * - R7
     - SHIFT, COMP and MEM cannot load 1000000000, so every conversion would
       start from the last one's result.
     - high
     - The sequencer presets the slices at edge 11 and the end flag loads
       slice 0's trial flag at edge 10; level 766 replaces 767.
     - the logic bench (all 1024 codes), the adc bench
     - see 2
   * - R8
     - An SR latch straight on the StrongARM loads it by its state, so the
       threshold follows the last decision by about 1.2 mV at the input.
     - medium
     - Equal inverters between the StrongARM and the SR latch.
     - the offset bench (trip after a 0 and after a 1)
     - see 2
   * - R9
     - vlnggen reorders ports and overwrites its library, unknown inputs are
       dropped, a reset low from t = 0 never fires, and break-before-make was
       given for one SAMPLE edge only.
     - high
     - One input and one output vector checked against the generated
       headers; library renamed; COMP checked at every edge; reset pulled low
       after start; non-overlap on both edges; sign chain stated.
     - the adc bench's self-checks, bench clkgen_overlap
     - see 2
   * - S1
     - A tester sees DOUT only. Trimming at Vd = 0 leaves the first trial's
       threshold at +LSB/2, so about 0.98 mV of comparator offset remains.
     - medium
     - The procedure takes an input offset, and on the ADC's ports it is run
       at Vd = +LSB/2 towards the 511/512 boundary.
     - tests/test_trim.py; row port_trimmed_offset (bench adc_trim)
     - see 2
   * - S2
     - A single .noise deck sees only the preamplifier, because the latch has
       no useful small-signal state in either clock phase.
     - medium
     - A second .noise analysis of the latch's input stage at its amplifying
       currents, divided by the preamp gain, is added in rms.
     - the noise bench; the model takes both parts from its own .noise runs
     - see 2
   * - L1
     - With Debian's own python3 first on PATH, pip stops with
       "externally-managed-environment" and CI builds nothing.
     - high
     - A virtual environment under build/venv runs pytest and every Python
       bench; .ci/run installs python3-venv where it is missing.
     - .ci/run from a clean clone with Debian's python3 first and an empty
       HOME
     - see 2
   * - L2
     - With mismatch the binary trim's largest step is 0.70 to 1.13 mV over
       60 samples, while the trim_step row judges nominal devices only.
     - high
     - Row trim_step_mismatch (20 samples at every corner). The trim became
       31 unary PMOS units in moderate inversion, biased from a replica that
       59 tail cells feed, with a decoder from the pins in SystemVerilog.
     - row trim_step_mismatch (bench offset); decoder bench in the logic
       bench
     - met, see 2
   * - L3
     - DOUT was a multiplexer between the code and its held copy, so it could
       show the preset code for a gate delay at edge 11, and the held copy
       loaded there only so that a slip in the end flag's path would show.
     - medium
     - The held register loads the slices' selected data at edge 10 and alone
       drives DOUT. The planted logic fault is SHIFT taken from the slice
       below (shift_from_below).
     - logic bench (DOUT changes only at the last decision's edge and never
       between rising edges); row gate_level (bench flow);
       tests/test_register_structure.py; fault shift_from_below
     - met, see 2
   * - L4
     - The register is co-simulated, so the whole-ADC power figure holds no
       logic current.
     - low
     - The flow bench reports the routed block's power from OpenROAD at the
       typical Liberty, with the activity of the gate-level run.
     - figure flow.logic_power_uw; tests/test_flow_bench.py
     - reported, see 2
   * - L5
     - Crossings of the ranges that the three corners miss (a low rppd on
       slow devices, a high rppd on fast ones, hot and cold at either supply)
       are never run.
     - medium
     - signoff/alder_crossings.toml holds six crossing corners and the block
       benches' rows at the crossings where each is worst.
     - signoff/alder_crossings.toml
     - see 2
   * - N1
     - One unit missing from the MSB costs only about 2 dB of SNDR, so the
       planned DAC fault could not fail the 57 dB row, and the committed
       array would not change under a patch of its generator alone.
     - medium
     - The slip is the MSB's group loop making 15 groups of 32 units (480),
       with a build that regenerates the array.
     - fault dac_msb_fifteen_groups (row sndr); tests/test_model.py
     - caught, see 2
   * - N4
     - The six levels sit at code centres, so a model without tracking,
       settling or the dummy's gain still agrees within 1 LSB.
     - medium
     - Two project rows: the top-plate differential at the decisions of the
       six levels, and the sampling step's held error at three inputs,
       against the model's.
     - rows model_top_plate (adc bench) and model_tracking (bench
       sample_step); tests/test_model.py (a model without the dummy fails
       the first)
     - met, see 2
   * - T1
     - d_cosim gives no levels in an operating point or a DC sweep and passes
       only 32 bits of a vector, two instances crash ngspice, and XSPICE
       lines go low in the analysis after a transient, which shorts the
       preamp outputs through both switches of every unit (gain 0.47).
     - high
     - The decoder is Yosys's gate mapping typed out as XSPICE gates. Decks
       of one analysis after another reload the circuit first; the offset
       bench runs the decoder alone at every code, checks the thermometer,
       and sets the trim lines from it.
     - tests/test_gen_decoder.py (every code in ngspice),
       tests/test_decoder_table.py; the trim shift and polarity checks of the
       offset bench
     - see 2
   * - T2
     - The reference cells sit at a larger VDS than the tail's cells, so the
       unit-to-tail ratio is 1.26 times the count ratio and moves with
       supply. The held correction drifts by 0.215c instead of 0.19c, about
       1.40 mV against 1.5 mV in the budget.
     - medium
     - No cascode; the drift is budgeted at 0.22c and the held offset is
       measured at every corner.
     - row offset_trimmed (60 samples), the offset rows at the crossings
     - met, see 2
   * - T3
     - At the passive crossings the window between step and span is about
       0.5 % wide (fast_highres span 10.09 mV nominal).
     - medium
     - Step and span held as rows at slow_lowres and fast_highres.
     - signoff/alder_crossings.toml
     - met, see 2
   * - T4
     - The larger trim makes every comparator decision slower, and a 20 uV
       bisection blurs the 0.1 mV memory check.
     - low
     - Bisection to 20 uV for the trim rows, the memory check at 5 uV on
       nominal devices only, and the middle codes bisected from a guess.
     - CI time recorded in the README
     - see 2
   * - T5
     - The reference branch draws 3.55 uA, 4.3 uW against the 4 uW trim
       line of the power budget.
     - low
     - The trim line is taken as 5 uW; the power row holds the whole.
     - row power
     - met
   * - T6
     - Nothing checks the trim's polarity, because the search takes its
       direction from the end codes.
     - low
     - The offset bench fails unless the threshold rises from code 0 to 31.
     - the offset bench
     - met

   * - B1
     - Every trim and offset row reads a comparator at rest, while in
       conversion the PMOS sources' bias node moves by up to 12 mV and the
       threshold at trim code 31 sits 2.2 mV from rest at the fifth
       decision of code 991's sequence; the port step read 0.5976 mV.
     - high
     - Trim as NMOS sinks beside the tail, and a row on the threshold at
       every decision of full-scale conversions (V1); the port step
       explained (V3).
     - row trim_converting (bench trim_converting), row port_step
     - see 2
   * - B2
     - The decoder's 62 lines reach the trim switches straight from
       XSPICE bridges, an ideal driver on an analog block.
     - medium
     - A kit buffer (sg13g2_buf_1) on every line, in two banks of 31
       (design notes, section 2.10).
     - tests/test_gen_decoder.py; every deck with the decoded comparator
     - met
   * - B3
     - With Debian's Icarus 12 first on PATH the gate-level run leaves the
       kit's flip-flops at x and six rows give no value.
     - medium
     - .ci/run puts an Icarus of version 13 or later first; the flow bench
       fails on an older one (design notes, section 4.4).
     - tests/test_flow_bench.py; the flow bench under Icarus 12 stops
       with that reason
     - met
   * - B4
     - The layout picture has no scale, no labels and 371 pixels of width.
     - low
     - 1100 pixels wide, a 20 um scale bar and labelled device groups from
       boxes that the layout script writes.
     - tests/test_layout_png.py, doc/alder_comparator_layout.png
     - met
   * - V1
     - A threshold read at the last decision misses the bias swing, which
       has recovered by then.
     - high
     - The threshold at every decision of conversions 991 and 31 at trim
       codes 0, 15, 16 and 31, from the preamp's output at each latch edge
       over its gain, held to 0.2 mV.
     - row trim_converting at tt, slow and fast
     - missed, pending
   * - V2
     - A row on a bias node's swing fails on NBIAS whatever the trim does.
     - low
     - No bias-swing row; trim_converting judges the effect.
     - row trim_converting
     - met
   * - V3
     - The port step's expected value assumed the DC sweep's step, and the
       bias swing cannot explain 0.60 mV.
     - medium
     - The clocked comparator's own step is smaller than the DC sweep's
       (design notes, sections 2.14 and 3.11); the port step is held to the
       step at the converter's comparator pins over k within 3 %.
     - row port_step (bench adc_trim)
     - see 2
   * - V4
     - A lower cross-coupled ratio cannot keep PMOS trim sources saturated
       once a residue passes about 70 mV.
     - high
     - NMOS sinks from each output, which stay saturated down to the
       load's VDD - VSG (design notes, section 2.11).
     - row trim_converting
     - see 2

2 Runs
------

Every run below is on the schematic, with the wire loads estimated in the
cells, unless it says extracted: the drawn comparator's extraction, in which
parallel devices on the same nets are merged and every capacitance is kept.
Each names the command that made it. ``signoff sim`` stands for
``signoff sim signoff/alder.toml``. Figures that miss their budget are kept,
with the change that followed.

.. list-table:: Block runs of the review
   :header-rows: 1
   :widths: 6 30 36 28

   * - Case
     - Command
     - Result
     - Budget
   * - R1
     - ``make dac-tgate-tau`` (slow)
     - gate 10.03 ns at its weakest input (VIN 0.585 V), 4.27 ns at mid-range; top switch 68.4 ns (101 ns before it was widened, design notes, section 3.3)
     - gate at most 15 ns, top switch at most 90 ns
   * - R1
     - ``make dac-sample-step`` (slow)
     - held error 0.0025 LSB after a 1.875 V step; loop 84.8 and 88.8 ns for the two sides (0.084 LSB and 125 ns before the widening)
     - 0.1 LSB, each side half of it; loop at most 120 ns
   * - R1
     - ``make dac-driver-settle`` (slow)
     - MSB step of 491 mV settles to 0.1 LSB in 24.1 ns rising and 28.2 ns falling
     - within the 192 ns phase
   * - R1, R7
     - ``signoff sim adc --corner C`` at tt, slow and fast
     - the six levels in the order 991, 31, 512, 255, 766, 511 read exactly at every corner
     - 1 LSB at tt, 2 LSB at every corner
   * - R2
     - ``signoff sim latch_cm --corner C`` (nominal)
     - decision at input common modes 0.28, 0.40, 0.58 and 0.77 V: 0.67, 0.72, 1.04 and 4.29 ns at tt; 0.43, 0.45, 0.54 and 0.96 ns at fast; 1.33, 1.54 and 4.05 ns at slow, where 0.77 V gives no decision within 20 mV (the preamp's output common mode there is 0.42 V). Latch offset at most 0.083 mV. The 20-sample runs (``make comparator-latch``) were not run
     - decision well inside the 60 ns budget at the preamp's output common mode
   * - R2
     - ``signoff sim decision --corner slow``; ``signoff run signoff/alder_comparator.toml``
     - schematic: 1.53 ns at 1 mV beyond the trip point with the unary trim (1.29 ns with the binary trim). Extracted: 4.94 ns at slow, 2.95 ns at tt and 2.06 ns at fast; the latch's nodes carry 14 to 28 fF of drawn wire each, which the schematic has no estimate for
     - at most 60 ns; the plan's latch budget 10 ns
   * - R3
     - ``make comparator-preamp``
     - binary trim: gain at VCM 0.475 V 7.72 slow, 8.22 tt, 8.31 fast; at slow 7.85 at 0.40 V, 7.63 at 0.55 V and 6.97 at 0.60 V; pair and tail VDS margins at slow 90 and 79 mV; output common mode 0.417, 0.532 and 0.638 V. VCM is set to 0.475 V. Unary trim: gain 8.83 slow, 9.42 tt, 9.49 fast; at slow 9.12 at 0.40 V and 8.47 at 0.60 V; margins at slow 125 and 80 mV; output common mode 0.452, 0.577 and 0.695 V
     - VCM between 0.45 and 0.50 V on the flat part of the slow curve
   * - R3
     - ``make dac-topsw-leak`` (ff, 1.32 V, 85 C) and ``make dac-topsw-leak-low`` (ff, 1.08 V, 85 C)
     - 1.02 and 0.99 fC lost in one cycle below VCM, 0.72 and 0.75 fC above it
     - at most 2 fC (0.1 LSB on 10.24 pF)
   * - R4
     - ``python3 -m pytest tests/test_trim.py``; ``signoff sim offset --corner C`` (20 samples)
     - all trim tests pass; binary trim: held offset at most 0.43 mV at tt, 0.68 mV at slow and 0.93 mV at fast; unary trim on the schematic: at most 0.27 mV at tt, 0.26 mV at slow and 1.03 mV at fast, untrimmed sigma 1.33 mV at tt; on the extracted layout: at most 0.29 mV at tt, 0.47 mV at slow and 0.51 mV at fast, untrimmed sigma 0.95 mV at tt and 0.65 mV of systematic offset on nominal devices (kept code 14)
     - at most 1.5 mV
   * - R5
     - ``signoff sim adc --corner C``
     - VREF droop at the decision edges at most 0.089 mV at tt, 0.098 mV at slow and 0.081 mV at fast
     - well under 1 LSB (1.95 mV)
   * - R6
     - ``signoff run signoff/alder.toml --only faults`` (binary trim); the unary trim's fault by hand: the patch applied to a copy, ``tools/gen_trim.py``, ``make netlists layout``, then ``signoff sim signoff/alder.toml offset --corner tt`` there (extracted)
     - binary trim: under trim_lsb_double trim_step read 1.367 to 1.370 mV at the three corners and failed. Unary trim: under trim_unit_double (unit 16 drawn twice, in the generator and the layout script) LVS still matches and trim_step reads 1.319 mV on the extracted comparator (1.304 to 1.346 mV on 20 samples), so the row fails; CI's ``signoff run`` plants it again
     - trim_step fails under the fault
   * - R7
     - ``signoff sim logic``
     - 0 failures over all 1024 codes, 0 unknowns after reset; under the shift_from_below fault the bench reports 17454 failures (the patch applied to a copy, benches/logic.py run there)
     - 0 failures
   * - R8
     - ``signoff sim offset --corner C``
     - trip after a 0 and after a 1 differ by 0.005 mV or less at every corner on nominal devices on the schematic, with either trim, and by 0.014 mV or less on the extracted layout
     - well under the 1.2 mV of the failing case
   * - R9
     - ``make dac-clkgen-overlap`` (tt and slow)
     - BS falls 1.08 ns after TS (slow 1.56 ns), EN rises 0.38 ns after BS falls (0.60 ns), and BS rises 1.13 ns after EN falls (1.63 ns); LCK follows CLK in 0.09 to 0.16 ns
     - positive on both SAMPLE edges
   * - R9
     - ``signoff sim adc --corner C``
     - COMP within 10 % of a rail at every register edge at all three corners; SAMPLE falls on schedule after RST_N is pulled low
     - the bench fails otherwise
   * - S1
     - ``signoff sim adc_trim --corner tt`` (nominal) and with ``--samples 2``
     - binary trim: through DOUT at +LSB/2 the trim keeps code 15 on nominal devices and leaves 0.17 mV at the 511/512 boundary, and keeps codes 15 and 16 on samples 1 and 2 with 0.076 and 0.006 mV left. The bare comparator's code leaves 0.17 mV nominal, but 1.29 and 0.92 mV on the samples (design notes, section 3.5). Unary trim, schematic, each decision from the converter's operating point (design notes, section 3.8): the trim keeps code 13 on samples 1 and 2 with 0.240 and 0.029 mV left (the bare comparator's codes 17 and 19 would leave 2.19 and 3.66 mV), and the step between the bracketing codes is 0.60 mV at the ports against 0.674 mV at the comparator's own pins (CI, ``signoff run signoff/alder.toml``). Each trim takes 26 to 45 whole-ADC decisions of about 30 s
     - at most 1.5 mV
   * - S2
     - ``signoff sim noise --corner tt``
     - 0.113 mV rms with the unary trim: preamp 0.096 mV, latch 0.562 mV at its own input divided by the preamp's gain of 9.42 (0.060 mV); 0.121 mV with the binary trim
     - at most 0.4 mV rms
   * - S2
     - ``signoff sim model --corner C`` (20 samples, extracted comparator)
     - the model's comparator noise is the rms sum of its own two .noise runs: at tt nominal preamp 0.069 mV and latch 0.040 mV referred to the input (0.080 mV); at slow 0.081 and 0.035 mV, at fast 0.074 and 0.050 mV
     - at most 0.4 mV rms, 0.30 mV in the SNDR budget
   * - N1
     - ``signoff sim model --corner tt`` in a copy with dac_msb_fifteen_groups applied and the array regenerated; ``pytest tests/test_model.py``
     - SNDR 33.37 to 33.46 dB over 20 samples (60.72 to 60.89 dB clean), DNL 1 LSB; the unit tests give below 45 dB for 480 units and a DNL of exactly -1 LSB at code 511 for 511 units
     - sndr fails under the fault
   * - N4
     - ``signoff sim adc --corner C``; ``signoff sim sample_step --corner C`` (tt, slow, fast)
     - model and transistor codes agree at all six levels at every corner; top-plate differentials within 16 LSB of threshold (36 of 60 decisions) differ by at most 0.074 mV at tt, 0.121 mV at slow and 0.270 mV at fast (up to 5.99 mV over all 60, design notes, section 6.2); held error after the steps: transistors 0.0031, 0.0116 and 0.0450 mV, model 0.0000, 0.0073 and 0.0000 mV (tt, slow, fast)
     - 0.33 mV and 0.195 mV
   * - L1
     - .ci/run from a clean clone, under ``env -i`` with an empty HOME and Debian's own python3 (3.13) first on PATH
     - passes: exit 0 in 27 min 09 s and 117.7 CPU-minutes on 8 cores (commit 4b5bda0); SIGNOFF PASS for alder, alder_comparator and alder_crossings. Earlier runs: 23 min 56 s and 106.5 CPU-minutes (98c6bb0), 25 min 20 s and 114.7 (37e7d9f), 28 min 41 s and 126.9 (47c253d); the run before the model (commit 04d5c9b) took 21 min 00 s and 91.6 CPU-minutes
     - CI green
   * - L2
     - ``signoff sim offset`` (20 samples at each of tt, slow and fast)
     - largest step between adjacent codes with mismatch: 0.686 mV on the schematic and 0.688 mV on the extracted layout (tt, sample 12; 60 values from 0.669 to 0.688). Met at the first attempt with the unary trim, so no further attempt was recorded
     - at most 0.7 mV
   * - B1, V1, V4
     - ``signoff sim trim_converting --corner C`` (extracted)
     - PMOS trim: 3.382, 4.351 and 3.048 mV at tt, slow and fast, decision 4 at code 0 or 31; NMOS sinks: 0.6049, 1.3529 and 0.5631 mV at decision 2 or 3, also at codes 15 and 16 (CI run of d8a0273); missed, listed in signoff/pending
     - at most 0.2 mV
   * - B2
     - ``signoff sim decision --corner tt`` with the decoder's lines through kit buffers
     - with all 62 buffers in one subcircuit of 126 ports every line sat near 2 mV and the trip point at code 16 read 0.0003 mV; in two banks of 31 it read 0.3298 mV and the decision took 2.95 ns (PMOS trim, schematic)
     - the trim lines at the rails
   * - B3
     - ``signoff sim flow`` with Icarus 13 first on PATH, and with Debian's Icarus 12 first
     - 0 gate-level failures under Icarus 13; under Icarus 12 the bench stops with "the iverilog first on PATH is older than 13"
     - a clear failure, never a silent pass
   * - V3
     - ``signoff sim adc_trim --corner tt --samples 2`` (schematic)
     - PMOS trim: port step 0.5977 mV on both samples, pin step 0.5688 and 0.5689 mV, k 0.9530 and 0.9533, error 0.138 and 0.151 %; NMOS sinks: sample 1 of the CI run of d8a0273 reads a port step of 0.6914 mV, a pin step of 0.6620 mV, k 0.95743 and an error of 0.007 %, and sample 2 an error of 0.007 %
     - at most 3 %
   * - L3
     - ``make logic`` (RTL); ``make flow`` (routed netlist, Icarus with the kit's cell models); the fault by hand: the patch applied to a copy of rtl/, tb/ and benches/, then benches/logic.py run there
     - 0 failures over all 1024 codes in both, with DOUT read after every rising and falling edge on the RTL and at each of its changes on the routed netlist. Under shift_from_below the register bench reports 17454 failures. The routed netlist of the multiplexed output gave 1017 failures, DOUT changing two to four times at edge 11 (design notes, section 1.8). The synthesised register drives every DOUT bit from a flip-flop's Q (tests/test_register_structure.py)
     - 0 failures
   * - L4
     - ``make flow`` (routed netlist and SPEF, typical Liberty, no process corner); ``signoff sim adc --corner tt`` (schematic)
     - 5.464 uW for the routed register and trim decoder at 2.6 MHz: internal 4.335, switching 0.829, leakage 0.300 uW, of which 3.743 uW in the flip-flops, 1.235 uW in the clock tree and 0.486 uW in the other gates. The activity is the gate-level run of all 1024 codes, annotated on all 873 cell pins. With the 25.27 uW of the analog blocks, buffers and VREF, the converter draws about 30.7 uW at tt
     - the power row's 100 uW at tt, with the analog blocks
   * - L5
     - ``signoff run signoff/alder_crossings.toml``
     - see the crossing table below
     - the plan's budgets and the specification's limits
   * - layout
     - ``signoff run signoff/alder_comparator.toml`` (extracted)
     - DRC no violation, LVS 127 devices and 68 ports match, 94,658 um2, 3684 fF of wiring; decision 4.94 ns at slow. The layout fault trim_wrong_output (one trim switch drawn to OUTN) is caught by LVS (``signoff run signoff/alder_comparator.toml --only faults``)
     - DRC and LVS clean, decision at most 60 ns
   * - layout
     - ``signoff sim offset --corner tt`` on nominal devices, with ``--schematic`` and without
     - one offset run takes 46.0 s on the schematic and 63.8 s on the merged extraction (1.39 times); the extraction keeps its 718 transistors as 130 merged devices
     - at most 1.5 times the schematic's
   * - layout
     - ``signoff sim kit_rules``
     - LU.b 0, wide-line spacing on Metal1 0, Metal2 to 5 0, past 10 um 0, TopMetal2 0
     - 0

Each block's shortest bench was also run once at the six crossings of the
specification's ranges that the three sign-off corners miss, with the top
switch as mended for the undershoot case (three NMOS in series, design notes,
section 3.6) and the comparator with its unary trim on nominal devices. In
this table ``signoff sim`` stands for ``signoff sim
signoff/alder_crossings.toml``, C for the crossing, and every figure is from
the schematic. The top switch, preamp, decision and offset figures are from
``signoff run signoff/alder_crossings.toml`` (SIGNOFF PASS, 29 rows), the
others from one ``signoff sim`` run a crossing.


.. list-table:: Crossing runs
   :header-rows: 1
   :widths: 8 12 11 11 11 11 11 11 14

   * - Bench
     - Command
     - slow_hot (ss, 1.08 V, 85 C, wcs)
     - slow_high (ss, 1.32 V, 0 C, wcs)
     - fast_low (ff, 1.08 V, 85 C, bcs)
     - fast_cold (ff, 1.32 V, 0 C, bcs)
     - slow_lowres (ss, 1.08 V, 0 C, bcs)
     - fast_highres (ff, 1.32 V, 85 C, wcs)
     - Budget
   * - tgate_tau
     - ``signoff sim tgate_tau --corner C``
     - gate 5.42 ns, top switch 46.4 ns
     - 2.78 and 11.2 ns
     - 2.11 and 18.6 ns
     - 1.39 and 7.68 ns
     - 10.03 and 74.8 ns
     - 1.35 and 7.96 ns
     - gate at most 15 ns, top switch at most 90 ns
   * - topsw_leak
     - ``signoff sim topsw_leak --corner C``
     - below VCM 0.44 fC, above 0.90 fC, undershoot 0.49 fC
     - 0.27, 0.53 and 0.37 fC
     - 0.49, 1.49 and 1.37 fC (undershoot 2.59 fC before the mend)
     - 0.72, 1.18 and 0.93 fC
     - 0.09, 0.24 and 0.12 fC
     - 0.47, 1.49 and 1.28 fC (undershoot 2.57 fC before the mend)
     - each at most 2 fC
   * - driver_settle
     - ``signoff sim driver_settle --corner C``
     - rising 24.7 ns, falling 28.9 ns, tau 2.95 and 3.91 ns
     - 22.5 and 28.0 ns, tau 2.26 and 3.47 ns
     - 12.6 and 14.1 ns, tau 1.74 and 2.17 ns
     - 11.8 and 14.1 ns, tau 1.39 and 1.91 ns
     - 20.1 and 23.4 ns, tau 2.26 and 3.04 ns
     - 14.8 and 17.6 ns, tau 1.82 and 2.43 ns
     - settled within the 192 ns phase, tau at most 20 ns
   * - clkgen_overlap
     - ``signoff sim clkgen_overlap --corner C``
     - TS to BS 1.68 ns, shortest gap 0.50 ns
     - 1.02 and 0.32 ns
     - 1.16 and 0.33 ns
     - 0.77 and 0.21 ns
     - 1.58 and 0.49 ns
     - 0.88 and 0.23 ns
     - TS to BS at least 0.5 ns, every gap positive
   * - preamp_vcm
     - ``signoff sim preamp_vcm --corner C``
     - gain 7.62, pair and tail margins 58.1 and 137 mV, output common mode 0.443 V
     - 10.35, 336 and 80.2 mV, 0.664 V
     - 8.13, 42.8 and 199 mV, 0.490 V
     - 11.25, 320 and 146 mV, 0.713 V
     - 9.10, 108 and 74.3 mV, 0.429 V
     - 9.31, 272 and 208 mV, 0.728 V
     - gain at least 3, margins at least 0 mV
   * - latch_cm
     - ``signoff sim latch_cm --corner C``
     - 1.16, 1.32 and 2.64 ns at 0.28, 0.40 and 0.58 V, no decision at 0.77 V
     - 0.66, 0.69, 0.88 and 2.31 ns
     - 0.66, 0.73, 1.22 and 6.43 ns
     - 0.42, 0.44, 0.53 and 1.04 ns
     - 1.33, 1.54 and 4.05 ns, no decision at 0.77 V
     - 0.43, 0.45, 0.54 and 0.96 ns
     - at most 10 ns from 0.28 to 0.58 V
   * - decision
     - ``signoff sim decision --corner C``
     - 1.28 ns
     - 1.04 ns
     - 0.77 ns
     - 0.68 ns
     - 1.40 ns
     - 0.70 ns
     - at most 60 ns
   * - offset
     - ``signoff sim offset --corner C`` (nominal)
     - code 15 held, 0.346 mV, span 10.23 mV, step 0.672 mV
     - 0.283, 10.23 and 0.672 mV
     - 0.287, 10.28 and 0.674 mV
     - 0.272, 10.28 and 0.674 mV
     - 0.295, 10.40 and 0.683 mV
     - 0.334, 10.09 and 0.662 mV
     - held at most 1.5 mV, span at least 10 mV, step at most 0.7 mV

With the binary trim, which sank its current from the preamp outputs, the
pair missed its margin at fast_low by 2.6 mV (120.4 mV of VDS against 123 mV,
gain 6.33), because the fast, hot pair sat on a tail of 0.32 V while the low
supply held the output common mode at 0.441 V. The unary trim's PMOS sources
feed the outputs instead, which raises the output common mode to 0.490 V
there, and the pair keeps 42.8 mV. The span has the least room at
fast_highres (10.09 mV against 10 mV). The latch offset stays within
0.083 mV, and on the binary trim the trip after a 0 and after a 1 differed by
at most 0.009 mV at every crossing.

Every bench at every crossing took 24 minutes of CPU with the binary trim, so
the configuration runs each bench only where this table shows its figures to
be worst. The
driver bench runs at slow_hot, the latch bench at slow_lowres, the decision
bench at slow_hot and slow_lowres, and the clock generator at fast_cold. The
offset bench skips slow_high and fast_cold, whose trim conditions are those of
the slow and fast corners and whose held offsets are the smallest. The
switches and the preamp run at all six.
