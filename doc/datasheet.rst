ALDER 10-bit 200 kS/s SAR ADC
=============================

ALDER is a differential successive-approximation ADC for the ECG channel of
a wearable patch. It is built on IHP SG13G2 with sg13_lv devices and runs
from 1.08 to 1.32 V over 0 to 85 C. Each input samples onto its own
binary-weighted array of cap_cmim units, a preamplifier with a pin-set
offset trim drives a dynamic latch, and a non-redundant register steers the
arrays. A conversion takes 13 cycles of a 2.6 MHz clock.

1 Changes from the 4-bit original
---------------------------------

ALDER starts from "An area-efficient 4-bit SAR ADC with a non-redundant
register, in 55 nm". Its register (section III-B) is kept: every bit is one
flip-flop behind a 3:1 multiplexer of SHIFT, COMP and MEM, so the trial bits
and the result share one register. Carrying the design to ten bits, a
1.95 mV LSB and this process needed the changes below.

.. list-table:: Changes from the 4-bit original
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - Ten slices, with the end flag and a two-bit tracking count moved into
       a sequencer
     - A 10-bit result and three cycles of tracking in 13 cycles of one
       clock, in place of the original's global and bit-cycling clocks
       (section II)
   * - SHIFT loads the trial flag of the slice above instead of a constant
     - Exactly one new trial bit appears in each cycle
   * - The sequencer presets the slices to 1000000000 at edge 11 through
       their synchronous set and reset
     - SHIFT, COMP and MEM cannot load the first trial, and a preset on
       SAMPLE would clear DOUT while EOC is high
   * - A held output register loads the finished code and alone drives DOUT
     - DOUT changes once a conversion and never shows the preset
   * - 1024 separate 10 fF units a side in place of an 8C to C array
       (section III-C), sampled on their bottom plates through transmission
       gates
     - 2 Vpp differential input with the top plates held at a fixed common
       mode, and one mismatch draw a unit
   * - An NMOS-pair preamplifier with PMOS diode loads ahead of a PMOS-input
       StrongARM latch, with equal inverters into an SR latch
     - At the slow corner the preamplifier's output common mode leaves an
       NMOS-input latch below threshold, and an SR latch loaded straight
       onto the StrongARM shifts its threshold with the last decision
   * - A 5-bit offset trim of 31 unary current sinks beside the tail,
       decoded from the pins
     - Comparator offset of a few millivolts against a 1.95 mV LSB, with one
       unit changing between adjacent codes so that mismatch does not gather
       at a carry, and every unit saturated at every output swing of a
       conversion
   * - Register and trim decoder in SystemVerilog, placed and routed by the
       kit's OpenROAD flow
     - The original draws each flip-flop as two transistor-level latches
       (section III-B), while standard cells come with their timing at the
       slow and fast corners

2 Design
--------

The P side of the DAC is shown below. The N side is its mirror, driven by
the code instead of the inverted code.

.. code-block:: text

   SAMPLE -> clkgen -> TS, BS, EN (non-overlapping)        CLK -> clkgen -> LCK
                                                                              |
   VINP -[1k]-> tgate[b] --+                                                  v
                           +-- bottom plate b --||-- 2^b x 10 fF -- TOPP -- preamp -- latch -- SR --> COMP
   VREF ------> driver[b] -+   (b = 9..0, dummy)          |         (+ trim)   ^
                                                 VCM -- topsw                TOPN (N side)
   COMP, CLK, RST_N -> register -> SAMPLE, B[9:0], EOC, DOUT[9:0]
   TRIM[4:0] -> decoder -> TH[31:1], THB[31:1] -> trim units

The converter contains the following blocks. Every analog leaf is an
xschem schematic (the trim's is typed by tools/gen_trim.py), the array is
typed by tools/gen_cdac.py, and the levels above are hand-written SPICE.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 50 32

   * - Block
     - Circuit
     - Figure (run)
   * - alder_tgate
     - CMOS transmission gate from the input to a bottom plate, one
       instance a bit scaled by its ``units``
     - 10.03 ns at its weakest input, slow (``make dac-tgate-tau``,
       schematic)
   * - alder_cdac
     - 512 to 1 units and a dummy of 10 fF cap_cmim a side, each a separate
       instance, the MSB typed as 16 groups of 32 units, one for each of its
       switch units
     - 10.24 pF a side, nominal
   * - alder_driver
     - Tri-state inverter on VREF and VSS, one instance a bit scaled by its
       ``units``
     - MSB step settles to 0.1 LSB in 24.1 ns rising and 28.2 ns falling,
       slow (``make dac-driver-settle``, schematic)
   * - alder_topsw
     - Three 5 x 0.13 um NMOS in series from each top plate to VCM
     - 74.8 ns at slow (design notes, section 3.6)
   * - alder_preamp
     - NMOS pair with long-channel PMOS diode loads (4/2) and a
       cross-coupled pair (2/2), a tail of 261 cells of W 1 L 4 biased by an
       rppd resistor from VDD
     - gain 6.95 at tt and 6.50 at slow, output common mode 0.622 and
       0.490 V (``signoff sim signoff/alder.toml preamp_vcm --corner C
       --schematic``)
   * - alder_trim
     - 31 NMOS sinks, each the tail's cell four in series by five in
       parallel, steered to OUTP or OUTN by NMOS switches, each with a twin
       node that loads the other output
     - step 0.6722 mV at tt on the extraction (section 5.1)
   * - alder_latch
     - PMOS-input StrongARM reset low, equal inverters, SR latch
     - decision 4.94 ns at 1 mV, slow (CI, extracted)
   * - alder_clkgen
     - LCK from CLK, and TS, BS and EN from SAMPLE, breaking before making
       on both SAMPLE edges
     - BS falls 1.08 ns after TS at tt (``make dac-clkgen-overlap``,
       schematic)
   * - register
     - Ten mux-DFF slices, the sequencer and the held output register
       (rtl/alder_sar.sv and its modules), co-simulated through d_cosim and
       Verilator in the whole-ADC benches
     - all 1024 codes in consecutive conversions pass (CI, RTL)
   * - trim decoder
     - TRIM[4:0] to a thermometer of 31 lines and their complements
       (rtl/alder_trim_decoder.sv), simulated as Yosys's gate mapping, each
       line driven into the trim by a kit buffer (sg13g2_buf_1)
     - every code gives the thermometer (CI, RTL)

The register and the decoder form one routed block, alder_digital. The
preamplifier, trim and latch form one drawn cell, alder_comparator
(section 9).

3 Ports
-------

The IP has the following ports. Analog levels are given at the typical
corner.

.. list-table:: Ports
   :header-rows: 1
   :widths: 14 10 26 50

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core supply and ground
   * - VREF
     - input
     - 1.0 V, decoupled
     - DAC reference, carrying only the DAC's charge
   * - VCM
     - input
     - 0.475 V
     - top-plate common mode
   * - VINP, VINN
     - input
     - 0 to 1.0 V, common mode 0.5 V
     - differential input, 2 Vpp full scale
   * - CLK
     - input
     - 2.6 MHz, 50 % duty
     - conversion clock, 13 cycles a conversion
   * - RST_N
     - input
     - active low, asynchronous
     - returns the register to tracking; must be driven low once after
       power-up, or the register can start in a state that never converts
   * - TRIM[4:0]
     - input
     - static
     - comparator offset trim, offset binary
   * - DOUT[9:0]
     - output
     - VDD logic
     - offset-binary result
   * - EOC
     - output
     - VDD logic
     - high for one cycle when DOUT is new

The output code is clamp(511 + round(Vd / LSB), 0, 1023), where
Vd = VINP - VINN and LSB = 2 VREF / 1024 = 1.953 mV. The trim adds
(code - 15.5) steps to the comparator's threshold, and a higher code raises
it.

Inside the IP the analog top (alder_adc) and the routed block
(alder_digital) meet on the nets below. Each register line reaches the
analog blocks through an sg13g2_buf_2, and COMP leaves through one.

.. list-table:: Internal nets
   :header-rows: 1
   :widths: 22 22 56

   * - alder_adc
     - alder_digital
     - Function
   * - SAMPLE_L
     - sample
     - tracking while high, the sampling edge when it falls
   * - B9_L to B0_L
     - b[9:0]
     - trial and kept bits, taken by the N drivers as they are and by the
       P drivers inverted
   * - COMP_L
     - comp
     - 1 when TOPN is above TOPP, which keeps the trial bit
   * - TH1 to TH31, THB1 to THB31
     - th[31:1], thb[31:1]
     - trim unit k goes to OUTP when THk is high (in the whole-ADC decks
       the decoder sits in alder_comparator_decoded, on pins T4 to T0)

4 Conversion timing
-------------------

The register changes state on the rising edge of CLK. The latch resets while
CLK is high and decides while CLK is low, and the SR latch holds COMP through
the next reset, so every rising edge samples a settled decision. The cycles
of one conversion are listed below.

.. list-table:: Conversion cycles (CLK period 384.6 ns)
   :header-rows: 1
   :widths: 8 52 20 20

   * - Cycle
     - Rising edge
     - High phase
     - Low phase
   * - 0
     - SAMPLE falls: TS opens (the sampling instant), then BS, then EN with
       the trial 1000000000
     - DAC and preamplifier settle
     - latch decides bit 9
   * - k = 1 to 9
     - the register stores the decision and sets the next trial bit
     - DAC and preamplifier settle
     - latch decides bit 9 - k
   * - 10
     - bit 0 is stored, DOUT loads, EOC rises and SAMPLE rises
     - tracking
     - tracking
   * - 11
     - the sequencer presets the slices and clears the end flag, and EOC
       falls
     - tracking
     - tracking
   * - 12
     - the register holds its initial state
     - tracking
     - tracking

Tracking lasts three cycles (1.15 us). SAMPLE falls at the third rising edge
after RST_N is released.

5 Results
---------

The table below holds every row of the specification and the project's own
rows, with the worst figure at each corner. It is generated by
tools/results_table.py (``make results-table``) from the clean-clone CI run
of commit b8a0070 (``signoff run signoff/alder.toml``). The corners are tt
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff,
1.32 V, 85 C, best-case passives). Where a row has mismatch samples, the
figure is the worst of them. The register's rows are printed at tt, and its
slack rows are timed at the flow's own slow and fast Liberty corners. The
source column names the netlist that the row's bench reported: the
schematic, the drawn comparator's extraction (parallel devices merged, every
capacitance kept), the RTL, the routed or drawn layout, or the model.

.. include:: results_table.rst

The trim through the ports has its two rows in a configuration of its own
(``signoff run signoff/alder_ports.toml``), so that its two long runs start
with the rest, and the same run gave the table below.

.. include:: results_ports.rst

The drawn comparator is also signed off on its own
(``signoff run signoff/alder_comparator.toml``), and the crossings of the
ranges that the three corners miss are run by
``signoff run signoff/alder_crossings.toml``. In that run alder_comparator
and alder_ports ended with SIGNOFF PASS, and alder and alder_crossings with
SIGNOFF OPEN, each for the one row listed in signoff/pending
(trim_converting and, at fast_highres, trim_span; section 10). The three
planted faults of the converter (dac_msb_fifteen_groups, shift_from_below
and trim_unit_double) and the comparator's layout fault were caught. The
whole converter with the extracted comparator (``make adc-extracted``, tt)
read the six levels exactly with trim code 14 in an earlier run, before the
NMOS-sink trim, and was not run again.

5.1 Trim shift per code
~~~~~~~~~~~~~~~~~~~~~~~

The trim's balance point moves in near-equal steps at all three corners,
and the steps are largest at the two ends of the range. The trim_shift
bench runs the offset bench's DC sweep alone, and its span and largest step
agree with the trim_span and trim_step rows above to the last digit
printed.

.. figure:: alder_trim_shift.png
   :width: 800

   Balance point of preamplifier and trim against the trim code, at 27 C
   and 1.2 V with each corner's process, on nominal devices of the extracted
   comparator (``signoff sim signoff/alder.toml trim_shift --corner C``,
   ``make plot-trim``).

5.2 One conversion
~~~~~~~~~~~~~~~~~~

The figure shows the conversion of the level at code 766
(Vd = +0.498 V). The top plates close on VCM over the ten trials, and COMP
at the ten rising CLK edges reads 1011111110, the code that DOUT then holds.

.. figure:: alder_conversion.png
   :width: 800

   Top plates, CLK and COMP over one conversion of the whole-ADC transient
   with the schematic comparator and the register co-simulated
   (``signoff sim signoff/alder.toml adc --corner tt``, 4 min 48 s on one
   thread, ``make plot-conversion``).

6 Offset trim on the tester
---------------------------

The trim is set once a part, at 27 C and 1.2 V, and the code is held over
supply and temperature. COMP is not a port, so the tester trims through
DOUT. The first trial's threshold lies at Vd = +LSB/2, because both dummy
units go to VSS, so the procedure trims at that input. A trim at Vd = 0
through DOUT would leave about half an LSB of offset.

1. Power the part, drive RST_N low and release it, then wait at least 4 us
   before the first conversion that counts. The trim's sinks hang on the
   preamplifier's own bias, which settled in about 0.3 us with the binary
   trim (design notes, section 3.8). A power-up run was not repeated with
   the sinks, so the 4 us of the PMOS trim is kept.
2. Apply Vd = +0.977 mV.
3. Starting from the middle codes, step TRIM until DOUT[9] changes. The two
   codes around the change bracket the 511/512 boundary.
4. For each of the two codes, find by bisection of Vd the input at which
   DOUT[9] changes.
5. Keep the code whose boundary lies nearer +0.977 mV.

The procedure is ``alder.trim.trim`` with ``input_offset`` at +LSB/2, and
the adc_trim bench runs it on the whole converter, each decision a
transient from the converter's operating point, with its bisections
started from the bare comparator's step over k (design notes, section
4.10). On the two mismatch samples of the clean-clone CI run of commit
b8a0070 it kept codes 13 and 16 and left 0.338 and 0.015 mV at the
boundary (row port_trimmed_offset, schematic). The held code's offset at
every corner is the row offset_trimmed, run with the same procedure at the
comparator's own pins. Note that the code found by trimming the comparator
alone does not carry over to the converter on a part with mismatch, because
a deck of the bare comparator draws other mismatch values (design notes,
section 3.5).

7 Model
-------

The SNDR and DNL rows are judged on a Python model of the conversion
(alder/model.py), because a transistor-level run of 4096 conversions would
take days. The model follows one conversion term by term, and every
parameter comes from block simulations made in the same bench run, at the
same corner and on the same mismatch sample (alder/blocks.py). The model
bench prints each parameter beside its figures.

7.1 Terms
~~~~~~~~~

The terms of one conversion are listed below in the order in which they act.

.. list-table:: Terms of the model
   :header-rows: 1
   :widths: 22 78

   * - Term
     - Model
   * - Tracking
     - Each group of each side tracks VIN - VCM over the three cycles of
       tracking from where the last conversion left it, with the time
       constant R_gate(VIN) / units x C_group + (1 kohm + R_topsw) x C_side
       (first-order, Elmore), in 400 exact exponential steps.
   * - Sampling
     - kT/C of each side's top plate on its array and parasitic, a seeded
       Gaussian draw.
   * - Redistribution
     - The top plate takes the charge of every group against VCM plus that
       of the parasitic, with the measured capacitance of each group and
       the measured parasitic of each side.
   * - Settling
     - Each bottom plate moves towards its new level with the time constant
       of its driver's resistance (pull-up or pull-down) on the group in
       series with the rest of the plate, for the 192 ns of the high phase,
       and carries any residue into the next trial.
   * - Comparator
     - The threshold is the preamplifier's balance point at the kept trim
       code at the corner's supply and temperature, and each decision adds a
       seeded Gaussian draw of the .noise estimate of preamplifier and latch
       added in rms (design review, case S2). The latch's own offset is left
       out.
   * - Register
     - A non-redundant binary search, one trial bit a cycle, as the register
       runs it. The P drivers put VREF on a group whose bit is 1 and the N
       drivers on one whose bit is 0, and both dummies go to VSS.

The parameters come from four ngspice runs of about 4 to 5 s together. The
table gives those of the nominal devices at tt with the extracted
comparator (``signoff sim signoff/alder.toml model --corner tt``).

.. list-table:: Model parameters and their block simulations
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Block simulation
     - tt, nominal
   * - group capacitance
     - AC current of each bottom-plate group of two bare arrays
     - 5123.1 fF (MSB) to 10.006 fF
   * - top-plate parasitic
     - AC current of a converting DAC side less its array, plus the
       comparator's input with differential drive
     - 523 and 526 fF
   * - gate resistance
     - DC sweep of one gate unit with 1 mV across, 0 to 1 V in 41 points
     - 857 ohm at 0 V, 7.6 kohm at 0.73 V, 4.0 kohm at 1 V
   * - top switch, drivers
     - operating points with 1 mV across one unit
     - 1473 ohm; 9.5 kohm up, 4.9 kohm down
   * - comparator noise
     - the noise bench's two .noise analyses
     - 0.069 mV preamplifier, 0.040 mV latch
   * - trim code and threshold
     - balance point of preamplifier and trim per code at 27 C and 1.2 V,
       then at the kept code at the corner
     - code 16, 0.330 mV

7.2 Figures
~~~~~~~~~~~

A coherent sine at bin 205 of 4096 points (10.009766 kHz) at -1 dBFS gives
the SNDR, taken with numpy's FFT and no window, with every harmonic counted
as distortion. The DNL and INL come exactly from the transition levels that
the DAC's measured weights give under the binary search, on the line
through the first and last transitions. On the 20 samples of each corner
(``signoff sim signoff/alder.toml model --corner C``, extracted comparator)
the SNDR was 60.717 to 60.888 dB at tt, 60.562 to 60.825 dB at slow and
60.676 to 60.876 dB at fast, and the DNL at most 0.170 LSB without the
comparator's memory (section 10). The figures below show the run of
lowest SNDR (``make plot-model``).

.. figure:: alder_model_spectrum.png
   :width: 800

   Spectrum of the model's 4096 codes at the corner and sample of lowest
   SNDR (``make plot-model``).

.. figure:: alder_model_linearity.png
   :width: 800

   DNL and INL of the same run, from the DAC's transition levels.

Longer records run outside CI as make targets. Over 300 samples at tt
(``make model-seeds``) the SNDR lay between 60.642 and 60.917 dB and the
DNL reached 0.255 LSB. With nominal devices (``make model-records``) a
code-density run of 262,144 conversions of an overdriven sine, noise
included, gave a DNL of at most 0.068, 0.063 and 0.077 LSB at tt, slow and
fast, with no missing code. The SNDR over input frequency is given below.
At slow the gates' input-dependent resistance sets in above 40 kHz and
costs 3.5 dB near Nyquist, far above the ECG band.

.. list-table:: Model SNDR (dB) against input frequency, nominal devices
   :header-rows: 1
   :widths: 22 26 26 26

   * - Input
     - tt
     - slow
     - fast
   * - 0.24 kHz (bin 5)
     - 60.87
     - 60.86
     - 60.84
   * - 10.0 kHz (bin 205)
     - 60.87
     - 60.79
     - 60.82
   * - 40.0 kHz (bin 819)
     - 60.85
     - 60.07
     - 60.80
   * - 79.9 kHz (bin 1637)
     - 60.84
     - 58.23
     - 60.82
   * - 99.9 kHz (bin 2047)
     - 60.84
     - 57.31
     - 60.83

7.3 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The adc bench runs the same model at its own corner, with parameters from
its own block runs (schematic comparator) and the trim code it used, on the
sequence of the six levels. The six levels sit at code centres, so codes
alone would agree with a model that left out gain or tracking (design
review, case N4). Two project rows therefore compare what the codes hide.
The top-plate differential is compared at the decisions within 16 LSB of
threshold, where the preamplifier is linear. Beyond that the model, which
takes the comparator's input as its small-signal capacitance, reads up to
0.7 % low (design notes, section 6.2). The sampling bench compares its held
error after steps from code 991's input to three inputs with the model's
tracking term.

.. list-table:: Model against transistors (``signoff sim signoff/alder.toml adc`` and ``sample_step``)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - codes of the six levels, largest difference
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - top-plate differential, 36 decisions within 16 LSB
     - 0.074 mV
     - 0.121 mV
     - 0.270 mV
   * - held error after the step, transistors
     - 0.0031 mV
     - 0.0116 mV
     - 0.0450 mV
   * - held error, largest difference of model and transistors
     - 0.0031 mV
     - 0.0050 mV
     - 0.0450 mV

The limits are 1 LSB, 0.33 mV and 0.195 mV. 0.33 mV added in rms to the
0.564 mV of quantisation noise costs the 1.3 dB by which the SNDR budget
clears 57 dB, and 0.195 mV is the budget's 0.1 LSB of held error. At fast the
transistors' plates lose charge through the off top switches, which the
model leaves out.

8 Power
-------

The analog blocks, the register's line buffers and VREF draw 25.27 uW at
tt, 1.2 V and 27 C at 200 kS/s (adc bench, schematic, CI run of commit
98c6bb0). The same bench printed 17.49 uW at slow and 37.76 uW at fast in
that run, and 25.62 uW at tt with the extracted comparator (``make
adc-extracted``). The register is co-simulated, so these figures hold
no logic current. The routed register and trim decoder draw 5.464 uW at
2.6 MHz (internal 4.335, switching 0.829, leakage 0.300 uW), from
OpenROAD's report_power at the typical Liberty corner with the activity of
the gate-level run of all 1024 codes (flow bench, flow.logic_power_uw,
CI run of commit 98c6bb0). The converter therefore draws about 30.7 uW at tt, analog
and logic together.

The power budget at tt is shown below, with the trim's line raised to 5 uW
for its reference branch (design review, case T5).

.. list-table:: Power budget at tt
   :header-rows: 1
   :widths: 60 20

   * - Consumer
     - Budget (uW)
   * - preamplifier tail and bias
     - 20
   * - trim currents and their reference
     - 5
   * - latch and SR latch
     - 2
   * - DAC switching from VREF
     - 5
   * - drivers, switch gates, clock generator, buffers
     - 9

9 Layout
--------

The preamplifier, trim and latch are drawn as one cell, alder_comparator,
by a Magic script (layout/alder_comparator.tcl, ``make layout``). The input
pair is a common centroid (ABBA BAAB) with dummies, and the diode and
cross-coupled loads are interleaved and mirrored about the middle of their
row. The 261 tail and 43 bias cells share one 24 x 13 array inside a ring of
dummies. The trim lies above it as one array of 32 rows, one unit a row in
bit-reversed order (row 31 a dummy), each row holding the unit's four
switches, its twin's five cells and its 20 cells ordered by their place in
the stack, between dummy cells and under and over dummy rows. The
StrongARM is mirrored about its middle, and the rppd bias resistor is
seven straight bars.

The cell is 176.1 x 583.9 um (102,812 um2), most of it the trim array
(147 x 421 um). The merged extraction holds 320 devices and 1831 fF of
extracted capacitance. The project's own count of LU.b and wide-line
spacing finds no violation (row kit_rule_violations).

.. figure:: alder_comparator_layout.png
   :width: 280

   alder_comparator, rendered from its GDS by tools/layout_png.py
   (``make layout-png``), with its device groups boxed and a 20 um scale
   bar.

10 Known limits
---------------

The items below stand open in signoff/pending, and no release is cut while
one does.

.. list-table:: Open items
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Meaning
   * - kit_deck_rules
     - By a reading of the kit's KLayout deck, which signoff's DRC runs, its
       space check beside a wide line is shielded, so two wide Metal1 lines
       0.20 um apart pass, and its LU.b flags only N+ areas with no part
       within 20 um of a tie. This was read, not run on a planted layout.
       The project's kit_rules bench stands in and counts 0 of each on the
       drawn comparator.
   * - alder_crossings:spec:trim_span
     - The trim's step follows the bias current, which the resistor corner
       moves, so at fast devices with high-resistance passives (27 C,
       1.2 V, schematic) the span is 9.643 mV against 10 mV, while the step
       reaches 0.6948 mV at slow devices with low-resistance passives. No
       tail count fits both (design notes, section 2.16).
   * - alder:spec:trim_converting
     - Within a conversion the threshold moves from rest by up to 0.6028,
       1.347 and 0.5618 mV at tt, slow and fast, against 0.2 mV, at every
       trim code (clean-clone CI run of commit b8a0070, extracted; design
       notes, section 3.10). The preamplifier remembers the previous
       decision (design review, C1).
   * - ci_cpu_budget
     - The clean-clone CI run of commit 162760a took 338.6 CPU-minutes and
       1 h 08 min 42 s against 200 CPU-minutes, on a machine that ran the
       same decks about 1.6 times slower than the one on which the run of
       commit b8a0070 took 173.3 (design notes, section 4.5).
   * - dac_array_drawn
     - The DAC array is not drawn yet, and its configuration for the locked
       limits of the drawn array does not exist.
   * - verilog_a_view
     - The Verilog-A view of the converter is not built yet.
   * - split_capacitor_dac
     - The split-capacitor array is not built yet.

Four more limits hold for the design as built.

- A part's first conversions after power-up are not counted, while the
  bias settles (section 6, step 1).
- The comparator's noise is an estimate from .noise, because ngspice has no
  periodic noise analysis and its devices are silent in transient.
- The SNDR and DNL are the model's. It takes the comparator's input as its
  small-signal capacitance, leaves out the latch's own offset, the
  comparator's memory of the previous decision (alder:spec:trim_converting)
  and the leakage of the off top switches, and treats tracking as first
  order (section 7). Its DNL and the finding of no missing code hold only
  without that memory, and with the drawn comparator a code beside a major
  carry can be lost or doubled.
- The code-error and power rows use the schematic comparator, which carries
  no wire loads of its own, because those rows name schematic transistors.
  One whole-converter run with the extracted comparator is recorded in
  section 5.
