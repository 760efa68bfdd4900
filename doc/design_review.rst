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
     - tests/test_trim.py; the adc_trim bench (``make adc-port-trim``)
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
RUN_ROWS
