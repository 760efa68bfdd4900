ALDER design review
===================

1 Findings
----------

The plan was reviewed before design work began, from the requirements and
the plan alone, by working concrete cases through it. Each finding below
names a case that fails, how much it matters, the fix taken into the plan and
the bench or run that covers it. A second reading of the plan added cases S1
and S2. The status column gives the result of the covering bench, with the
runs in section 2.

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
       the model (not built)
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
     - fault trim_lsb_double (trim_step row); the model's unit test
       (not built)
     - fault see 2; model open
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
     - the noise bench
     - see 2

2 Runs
------

Every run below is on the schematic, with the wire loads estimated in the
cells. Each names the command that made it. ``signoff sim`` stands for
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
     - ``signoff sim decision --corner slow``
     - 1.29 ns at 1 mV beyond the trip point
     - at most 60 ns
   * - R3
     - ``make comparator-preamp``
     - gain at VCM 0.475 V: 7.72 slow, 8.22 tt, 8.31 fast; at slow 7.85 at 0.40 V, 7.63 at 0.55 V and 6.97 at 0.60 V; pair and tail VDS margins at slow 90 and 79 mV; output common mode 0.417, 0.532 and 0.638 V. VCM is set to 0.475 V
     - VCM between 0.45 and 0.50 V on the flat part of the slow curve
   * - R3
     - ``make dac-topsw-leak`` (ff, 1.32 V, 85 C) and ``make dac-topsw-leak-low`` (ff, 1.08 V, 85 C)
     - 1.02 and 0.99 fC lost in one cycle below VCM, 0.72 and 0.75 fC above it
     - at most 2 fC (0.1 LSB on 10.24 pF)
   * - R4
     - ``python3 -m pytest tests/test_trim.py``; ``signoff sim offset --corner C`` (20 samples)
     - all trim tests pass; held offset at most 0.43 mV at tt, 0.68 mV at slow and 0.93 mV at fast
     - at most 1.5 mV
   * - R5
     - ``signoff sim adc --corner C``
     - VREF droop at the decision edges at most 0.089 mV at tt, 0.098 mV at slow and 0.081 mV at fast
     - well under 1 LSB (1.95 mV)
   * - R6
     - ``signoff run signoff/alder.toml --only faults``
     - under the trim_lsb_double fault trim_step reads 1.367 to 1.370 mV at the three corners and fails, so the fault is caught; the model is not built
     - trim_step fails under the fault
   * - R7
     - ``signoff sim logic``
     - 0 failures over all 1024 codes, 0 unknowns after reset; under the mem_misses_end fault the bench reports 6652 failures (``signoff run signoff/alder.toml --only faults``)
     - 0 failures
   * - R8
     - ``signoff sim offset --corner C``
     - trip after a 0 and after a 1 differ by 0.005 mV or less at every corner on nominal devices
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
     - through DOUT at +LSB/2 the trim keeps code 15 on nominal devices and leaves 0.17 mV at the 511/512 boundary, and keeps codes 15 and 16 on samples 1 and 2 with 0.076 and 0.006 mV left. The bare comparator's code leaves 0.17 mV nominal, but 1.29 and 0.92 mV on the samples (design notes, section 3.5). Each trim takes 25 to 35 whole-ADC decisions of about 20 s
     - at most 1.5 mV
   * - S2
     - ``signoff sim noise --corner tt``
     - 0.121 mV rms: preamp 0.098 mV, latch 0.589 mV at its own input divided by the preamp's gain of 8.22 (0.072 mV)
     - at most 0.4 mV rms
