ALDER design notes
==================

Each entry records a design failure met while building ALDER, with its cause
and the fix that was taken.

1 Register and co-simulation
----------------------------

1.1 End flag not seen at the ports
   The preset at edge 11 overrides every slice, so a register whose OR chain
   missed the end flag behaved exactly like a correct one, and a slip there
   could never be caught. The held output register now loads the slices'
   selected data at edge 11 while the end flag is high. With the end flag in
   the chain that data is the converted code, so the function is unchanged,
   and without it DOUT is wrong from edge 11 for every even code but 0.

1.2 vlnggen took Verilator options as its own
   ``-Wno-fatal`` and ``--top-module`` were read by ngspice and never reached
   Verilator. Only the source files are passed now; the co-simulation wrapper
   is the one module that nothing instantiates, so Verilator finds the top.

1.3 A timing monitor skipped its first run
   The bench's SAMPLE run-length monitor ignored the first full run after
   each reset. A single valid flag replaces the two conditions it had.

1.4 Reset test times 1000 times too large
   ``%t`` printed picoseconds. The test sets ``$timeformat(-9, 0, " ns", 0)``.

1.5 Comparison in an ngspice script
   ``let x = a > b`` is read as an output redirection. The smoke deck uses
   ``gt``.

1.6 Too many hold buffers
   A hold uncertainty of 0.5 ns with a hold margin of 0.25 ns put 46 delay
   cells into a 10-bit register. With 0.1 ns and 0.1 ns the flow inserts three,
   and the fast corner keeps 0.095 ns of hold slack after the 5 % derate
   (``signoff sim signoff/alder.toml flow``).

1.7 Verilator on the routed netlist
   With the kit's cell models Verilator kept SAMPLE high on the routed
   netlist, while Icarus converted it correctly. Gate-level runs use Icarus.

1.8 DOUT glitch at edge 11
   With DOUT multiplexed between the code and its held copy (1.1), the routed
   netlist in Icarus with the kit's zero-delay cell models changed DOUT two to
   four times at edge 11 after 1017 of 1026 conversions, because the end flag
   falls there while the slices take the preset. The Verilator bench read DOUT
   once after each edge and never saw it. The held register now loads the
   finished code at edge 10 and alone drives DOUT, and the gate-level run
   reads 0 failures.

1.9 VCD activity on the ports only
   With the routed block's own nets dumped (``$dumpvars`` at depth 1),
   OpenROAD's ``read_vcd`` annotated 92 of 864 pins, the block's ports,
   because it matches VCD names to cell pins and not to nets. The gate-level
   run now dumps the ports of every cell (depth 2), every pin is annotated,
   and the flow bench fails when a pin is left without an activity.

2 Comparator
------------

2.1 SR latch metastable at the operating point
   A nodeset of COMP = 0 did not hold near the trip point, and the operating
   point settled with COMP at 0.58 V. The latch then resolved in the first
   reset phase so fast that the step control failed (seed 2 at tt, in
   ``signoff sim signoff/alder.toml offset --corner tt``). The
   comparator session now holds COMP and its complement with ``.ic`` through
   the operating point, which lets them go at the start of the transient.

2.2 Step control failing at the trip point
   With the input within microvolts of the trip point the StrongARM stays
   metastable to the end of the evaluation, and ngspice stopped with a step of
   1e-22 s (seed 1 at tt, code 18). A 1 Tohm shunt on every node
   (``rshunt``) lets every such decision finish. The shunt lies many orders
   above the impedance of every node it loads.

2.3 Two values of VCM
   The comparator benches held the top plates at 0.47 V while the whole ADC
   used 0.475 V. Both now take VCM from alder/bench.py, and the decks use
   0.475 V.

2.4 Step control failing at the fast corner
   With the shunt in place, three of twenty samples at the fast corner
   (``signoff sim signoff/alder.toml offset --corner fast``) still stopped
   with a step of 1e-22 s on a top plate near the trip point
   (samples 6 and 19 in a trim decision, sample 11 in the memory check). A
   decision that fails so is run again with a quarter of the largest step,
   and the offset bench prints how many were. All twenty then finish, each
   with at most one decision run again.

2.5 Binary trim steps with mismatch
   The binary trim (sinks of the tail's own 1 x 4 um cell, 1 to 16 units)
   gave a nominal largest step of 0.685 mV, but 0.70 to 1.13 mV over the 60
   samples of ``signoff sim signoff/alder.toml offset --corner C``, most of it
   at the carry between codes 15 and 16, where 31 cells of about 5.6 % current
   sigma each change sides. The trim is now 31 unary units, one a code, so
   one unit changes between adjacent codes. Each unit is a PMOS source of
   1 x 28 um in moderate inversion (0.8 % current sigma in a probe), biased
   from a replica of 64 units that 59 tail cells feed, so the unit current is
   a fixed share of the tail. A decoder in SystemVerilog
   (rtl/alder_trim_decoder.sv) turns the five TRIM pins into the 31 lines and
   their complements. On the schematic at tt
   (``signoff sim signoff/alder.toml offset --corner tt --samples 2``) the
   nominal largest step is 0.6737 mV with a span of 10.26 mV, and the two
   samples give 0.6638 and 0.6743 mV.

2.6 Trim units that do not track the tail
   Two other unary units were probed before the one above. NMOS units of
   other geometries than the tail cell, in weak inversion, changed their
   current ratio to the cell from 1.50 at ff to 2.16 at ss, so the step would
   follow the process. NMOS units in strong inversion behind a PMOS mirror
   tracked, but their current ratio to the tail had a sigma of 1.24 % over 20
   samples, against 0.9 % for the PMOS units fed straight from the tail
   cells, which need no mirror.

2.7 Co-simulating the trim decoder
   The decoder was first co-simulated through d_cosim. d_cosim passes only
   the low 32 bits of a wider output vector (the upper bits repeat the
   lower ones), a second d_cosim instance in one circuit crashes ngspice
   whether or not it loads the same library, and d_cosim gives no levels in
   an operating point or a DC sweep. The decoder is now mapped by Yosys onto
   simple gates (flow/decoder.ys) and typed out as XSPICE gates by
   tools/gen_decoder.py, which hold their levels in DC analyses.

2.8 XSPICE gates stale after a transient
   In one ngspice session, XSPICE gates left every decoder line low in the
   analysis that followed a transient or a sweep, which shorts the preamp
   outputs through both switches of every unit (gain 0.44 instead of 9.4 in
   ``signoff sim signoff/alder.toml preamp_vcm --corner tt``, and a trim
   shift of 0 at every code in the offset bench). The benches of one analysis
   after another now reload the circuit with ``reset`` first
   (benches/preamp_vcm.sp). The offset bench runs the decoder alone at every
   code in operating points, checks that each code gives the thermometer,
   and sets the comparator's trim lines from that table, because XSPICE gates
   in its decision transients also doubled each decision's time (1.7 s
   against 0.9 s).

2.9 A trim of the wrong polarity passes
   The trim search takes its direction from the end codes, so a trim wired
   the other way round would pass every row. The offset bench now fails
   unless the threshold rises from code 0 to code 31.

2.10 Trim line drivers misconnected
   The decoder's lines reached the trim switches straight from its XSPICE
   bridges, an ideal driver on an analog block. A kit buffer (sg13g2_buf_1)
   now drives each line, as on the register's lines. The first cut put all
   62 buffers in one subcircuit of 126 ports, and every buffer output then
   sat near 2 mV whatever its input, so the trim shorted both preamp outputs
   and the trip point at code 16 read 0.0003 mV instead of about 0.33 mV
   (``signoff sim signoff/alder.toml decision --corner tt``). ngspice gives
   no message. A test deck of buffers in one subcircuit worked with 45
   buffers (92 ports) and failed from 50 (102 ports). The buffers now sit in
   a bank of 31 (64 ports) that the decoded comparator instances twice, one
   for TH and one for THB, and tests/test_gen_decoder.py keeps every
   generated subcircuit under 100 ports. The same run then read the trip
   point at 0.3298 mV and a decision time of 2.95 ns at tt.

2.11 Trim sinks of the tail's own cell
   The PMOS trim sources lost their VSD in conversion (section 3.10). The
   trim is now 31 NMOS sinks beside the tail, each the tail's own cell
   (W 1 L 4 on NBIAS) four in series by five in parallel, steered to OUTP by
   an NMOS 0.5/0.5 switch on TH[k] and to OUTN by one on THB[k]. The PTRIM
   reference and its replica are gone. In an operating-point probe (model,
   run by hand), a four-by-four stack carried 0.80 to 0.84 of one cell's
   current at equal drain voltage over tt, ss and ff at 0, 27 and 85 C, so
   the unit tracks the tail over process, unlike the cells of other
   geometries in section 2.6. With four in parallel and 256 tail cells the
   step was 0.5482 mV and the span 8.387 mV (``signoff sim
   signoff/alder.toml offset --corner tt --schematic --samples 0``), so the
   unit has five in parallel (20 cells, about 1.25 % current sigma). The
   drawn sinks sit in 32 rows above the tail array, one unit a row in
   bit-reversed order, with the cells ordered by their place in the stack
   so that the drain node stays short (12.4 fF in string order, 5.8 fF so).
   Sections 2.14 and 2.15 changed the step again, and the tail is now 261
   cells. On the merged extraction (``signoff sim signoff/alder.toml offset
   --corner C --samples 0``) the step is 0.6722, 0.6733 and 0.6587 mV and
   the span 10.237, 10.237 and 10.049 mV at tt, slow and fast.

2.12 Drawn latch threshold off the preamp's
   On the first extraction with the sinks, the decision bench gave no value
   at tt, slow and fast (``signoff sim signoff/alder_comparator.toml
   decision``): at 1 mV beyond the preamp balance the latch decided 0 both
   ways, with 5.9 mV at its inputs at the latch edge. The untrimmed offset
   on the extraction was 1.15 mV against 0.006 mV on the schematic. LCK's
   gate track ran beside xlatch.outp only (3.11 fF against 1.62 fF to
   xlatch.outn). LCK placed between the two tracks coupled 5.8 fF against
   3.03 fF, because the gate stubs to LCK cross the lower track only. LCK
   above both tracks and beside neither gives 0.52 against 0.56 fF, and an
   untrimmed offset of 0.0645 mV on the extraction.

2.13 Singular matrix at the trim units
   With NMOS switches, a unit's drain node hangs on a saturated stack and
   on switches that are nearly off whenever a Newton iterate puts the node
   high. With 1 Tohm on every node, ngspice reported a singular matrix there
   in the offset bench's trim sweep (tt sample 12, fast samples 6, 10 and
   20, ``--samples 20``, extracted) and in a decision at slow, and the
   benches stopped. On fast sample 10, 10 Gohm on every node removed the
   warning, and the sweep's balance points moved by a smooth 0.48 uV a code
   (at most 7.7 uV at the end codes, 0.07 % of the step, run by hand). The
   comparator decks now shunt every node with 10 Gohm and sweep the code
   outermost. Starting every operating point with gmin stepping
   (``noopiter``) cleared the warning from the nominal slow sweep (run by
   hand), but a sweep at tt still met one in the direct step of a sweep
   point, which ngspice then solved by gmin stepping, and the sweep held all
   416 points (``signoff sim signoff/alder.toml offset --corner tt
   --samples 0``), so ``noopiter`` was left out. A singular-matrix warning is now read as recovered when
   the next stepping note after it says completed, and it still voids the
   run when stepping fails or never follows (tests/test_ngspice_log.py).
   Transmission-gate switches would give the node a path at every level,
   but need an n-well in every trim row, and were not drawn.

2.14 Trim step in clocked decisions
   The span and step rows read the trim's DC sweep with the latch in reset.
   In a clocked decision both preamplifier outputs jump by about 28 mV at the
   latch edge, and a code-dependent load on them turns part of that into a
   differential. With the PMOS sources, bare comparator at tt (schematic,
   trip points bisected to 5 uV, run by hand), codes 15 and 16 tripped at
   -0.2856 and +0.2856 mV, a step of 0.571 mV against 0.660 mV in the DC
   sweep, and codes 0 and 31 at -8.339 and +8.339 mV against a DC span of
   10.314 mV. With all 31 sources off the trip still moved by 0.117 mV from
   code 15 to 16, and 4 fF added on OUTP moved it by 0.065 to 0.10 mV. The
   NMOS sinks moved it the other way: on the extraction at tt the clocked
   span was 11.649 mV and the middle step 0.7031 mV against 10.157 and
   0.6668 mV in the DC sweep, because a unit's drain node (5.8 fF) loads the
   output that it sinks from. Each unit now has a twin, five of its top
   cells held off on node xtrim.e, that two more switches put on the other
   output, so each output carries 31 such nodes at every code. The offset
   bench now also bisects the end codes on nominal devices. With the twins
   the clocked and DC figures agree within 0.06 mV of span and 0.005 mV of
   step: 10.292 and 10.237 mV, 0.668 and 0.6722 mV at tt; 10.288 and
   10.237 mV, 0.668 and 0.6733 mV at slow; 10.102 and 10.049 mV, 0.6562
   and 0.6587 mV at fast (``signoff sim signoff/alder.toml offset --corner C
   --samples 0``, extracted).

2.15 Pair starved at ff, 1.08 V, 85 C
   The sinks draw their current through the loads, which lowers the output
   common mode. With the 2/2 and 1/2 loads the crossing configuration gave
   a pair VDS margin of -14.81 mV and a gain of 5.65 at fast_low
   (``signoff sim signoff/alder_crossings.toml preamp_vcm --corner
   fast_low``, schematic), the case that the binary trim met in section 2
   of the design review. The loads are now 4/2 and 2/2, drawn as four and
   two W 1 fingers a side: the margin is 91.01 mV and the gain 6.17 there.
   In the clean-clone CI run of commit d8a0273 the six crossings gave a
   gain of at least 5.784 and margins of at least 92.56 mV (pair) and
   75.20 mV (tail). At slow the gain at VCM 0.475 V falls from 7.90 to 6.50
   and the output common mode rises from 0.412 to 0.490 V (``signoff sim
   signoff/alder.toml preamp_vcm --corner slow --schematic``). The twins and the wider loads took the DC step at
   fast to 0.6479 mV and its span to 9.889 mV, so the tail went from 266
   to 261 cells (section 2.11).

2.16 Trim step against the resistor corner
   With the tail at 261 cells the crossing configuration (``signoff sim
   signoff/alder_crossings.toml offset --corner C``, nominal devices,
   schematic) gave a step of 0.632 mV and a span of 9.643 mV at
   fast_highres, against 10 mV, and a step of 0.6948 mV at slow_lowres,
   against 0.7 mV. fast_low and slow_hot gave 10.051 and 10.236 mV of span.
   The step follows the bias current, which the rppd corner sets, because
   the pair is not deep in weak inversion, so its gm over current falls as
   the current rises. The step is 10 % wider over the crossings than the
   window that the span and the step with mismatch leave (8.5 %), so no
   tail count meets both, and the row stays listed in signoff/pending. The
   PMOS sources, fed from a replica of the tail, had kept the span at
   10.09 mV there (design review, section 2).

3 Whole converter
-----------------

3.1 No operating point at the slow corner
   At ss, 1.08 V and 0 C (``signoff sim signoff/alder.toml adc --corner
   slow``) gmin and source stepping failed after 9 minutes and
   the transient never started. The internal nodes of disabled drivers float
   between two off devices, the cause already met in the DAC benches. The
   whole-ADC transient now starts with ``uic`` from the reference, common
   mode, input and SR latch nodes, and the first conversion, which is not
   scored, settles the rest. This also saves the operating point's time at
   every corner.

3.2 Leaf netlists from another kit
   A PDK variable left in the environment by another project made xschem
   read that kit's xschemrc, and every netlist failed with missing symbols.
   The Makefile and .ci/run now set PDK to ihp-sg13g2 whatever the
   environment holds.

3.3 Top switch too slow at the chosen VCM
   The DAC benches still held VCM at 0.45 V after the converter moved to
   0.475 V. At 0.475 V and the slow corner (``make dac-tgate-tau`` and
   ``make dac-sample-step``, schematic) the top switch gave 101 ns
   against its 90 ns budget, the tracking loop 125 ns against 120 ns, and one
   side of the sampling step 0.149 mV against 0.098 mV. Every DAC bench now
   holds VCM at 0.475 V, and the top switch's three devices are 4 um wide
   instead of 3 um (68 ns, loop 89 ns, and 1.02 fC lost at the fast corner
   in ``make dac-topsw-leak`` against 2 fC).

3.4 Whole-ADC run time
   The transient's largest step defaulted to its 1 ns print step, and a run
   took 12 to 13 minutes at every corner (``signoff sim signoff/alder.toml adc``).
   With steps of up to 5 ns the typical corner gave the same six codes, power
   and droop in 9 minutes.
   The bottom-plate gates and drivers were then 38 unit instances a side,
   repeated in proportion to each bit. With one gate and one driver a bit,
   whose ``units`` parameter sets m on every device (16, 8, 4 and 2 on bits
   9 to 6), the typical corner gave the same six codes, 25.272 uW and
   0.0894 mV of droop in 5.98 CPU-minutes instead of 10.09 (``signoff sim
   signoff/alder.toml adc --corner tt``, schematic, both versions run side by side on
   a loaded machine, 8 min 15 s and 12 min 25 s of wall time). xschem
   writes no parameter on the .subckt line of a leaf netlisted on its own,
   so the default is a ``.param units=1`` in the leaf's body; ngspice lets
   the instance's value override it (a driver with ``units=16`` drives 16.0
   times the current of one with the default, and tests/test_dac_side.py
   holds each bit's share).

3.5 Mismatch draws follow the deck
   On two mismatch samples at tt (``signoff sim signoff/alder.toml adc_trim
   --corner tt --samples 2``, schematic), the trim code of the bare comparator put
   the whole ADC's 511/512 boundary 0.92 and 1.29 mV away from +LSB/2, while
   the trim through the ports left 0.006 and 0.076 mV. On nominal devices
   (the same command without samples) both procedures keep code 15 and
   differ by 0.11 mV. The kit draws each
   device's mismatch in the order in which the deck lists the devices, so the
   comparator of a deck of its own is not the comparator inside the whole
   ADC. The adc bench trims the bare comparator only because its rows are
   nominal, and any run of the whole ADC with mismatch must trim through the
   ports (alder.trim.trim with input_offset = +LSB/2).

3.6 Top switch open during the undershoot
   Converting a full-scale input, the N top plate drops to -0.17 V for
   about 10 ns after SAMPLE falls, so the open NMOS sees +0.17 V from gate
   to source. Two 4 x 0.13 um NMOS in series lost 2.57 and 2.59 fC at ff and
   85 C with 1.32 and 1.08 V (``signoff sim signoff/alder_crossings.toml
   topsw_leak --corner fast_low``), against 2 fC. The switch is now three
   5 x 0.13 um NMOS in series, which lose at most 1.37 fC there, with a time
   constant of 74.8 ns at slow against 90 ns. A length of 0.18 um lost
   8.0 fC, because the kit's threshold falls with length when hot.

3.7 Top-switch bench with its plates held while closed
   The top-switch bench held its plates at VCM - 0.5 V and VCM + 0.5 V from
   the start, so the closed switches pulled the shared 10 nF VCM node to
   0.357 V and the open switch saw about 0.38 V instead of 0.5 V. The plates
   now sit at VCM until TS opens and step after it, as in the converter. The
   mended switch then loses 0.47 and 1.49 fC at fast
   (``signoff sim signoff/alder.toml topsw_leak --corner fast``).

3.8 Trim bias slow to start
   Trimming through the ports on mismatch sample 2 at tt
   (``make adc-mismatch``, schematic), DOUT[9] read 1 at trim codes 0 and
   31 alike, and the search stopped with "the offset lies outside the trim
   range". Each port decision is one conversion from reset, 1.44 us long,
   and the unary trim's bias node carries the gates of 95 PMOS of
   1 x 28 um (about 20 pF) on the 3.5 uA of its reference branch. In that
   sample's port-decision deck, run by hand for 6 us without an operating
   point (schematic), the node starts near VDD, is still above 0.73 V at the first
   decision and settles at 0.684 V after about 4 us, so at the first
   decision every unit drove only a fraction of its current. The binary
   trim's sinks hung on the preamp's own bias, which settles in 0.3 us.
   Starting the trim bias and NBIAS from their settled values by .ic did
   not hold them (``signoff sim signoff/alder.toml adc_trim --corner tt``:
   kept codes 9 and 8 against the bare comparator's 17 and 19, with steps
   of 0.2 mV at the ports). The node started near 0.96 V (VDD stepping up
   through the gate capacitance) or, with VDD held by .ic too, near 0 V,
   so the gate capacitance probably sits on an inner node of the kit's
   device that .ic does not reach; that was not looked into further. The port decisions now start from the converter's operating point
   at tt, where it converges, with the .ic nodes held there, as a part that
   has been powered for a while, and with 1 Tohm on every node (on
   sample 2 the operating point failed gmin and source stepping without
   it, and took 3 s with it); the bias node then sits at 0.684 V from
   the start, and on sample 2 the preamplifier's output moves by 192 mV
   between trim codes 0 and 31 at the first decision, 31 steps of about
   0.69 mV. The six-level runs still start from the .ic nodes alone,
   because no operating point converges at slow, and their first
   conversion is not scored. A part needs about 4 us after power-up before
   its first valid conversion.

3.9 Trim bias moved by the conversion
   On mismatch sample 2 at tt (``make adc-mismatch``, schematic) the six
   levels read exactly with the port-trimmed code 13, but the two inputs
   60 uV either side of the boundary that the port trim found both read
   511. The same conversion deck with its input held at the upper of the
   two (run by hand from the target's deck) read 512 in its first
   conversion and 511 in every later one, and 511 throughout at the lower,
   so the deck draws the same mismatch as the trim's decisions, whose
   decisions are first conversions, and later conversions see a threshold
   more than 60 uV higher. The trim's bias node explains it (a 16 us run
   by hand of the same deck, schematic, with the input held and the node
   saved): it sits at
   0.6850 V at the operating point, is pulled to 0.657 V in the first
   100 ns of the run and is back only to 0.6821 V at the first decision,
   while in later conversions it is at 0.6849 V at each first decision.
   Within a conversion it swings between 0.677 and 0.697 V, because the
   preamplifier's outputs go to the rails in the first trials and the
   units on the high side leave saturation. About 10 mV on that node is
   about a fifth of each unit's current, so the trim's correction moves
   during a conversion by that share: about 0.3 mV at a correction of
   1.7 mV (this sample), and up to about 2 mV at either end of the trim
   range. Through the ports the step between the two bracketing codes is
   0.60 mV on both samples (``signoff run signoff/alder.toml``, adc_trim),
   against 0.674 mV at the comparator's own pins, which is not explained
   yet. No row measures this yet; it stands in signoff/pending
   (trim_bias_swing) until the bias node is held (a clamp on the
   preamplifier's outputs or a cascode on the units) and the trim is
   measured in steady conversion.
   Sections 3.10 and 3.11 measure and explain both.

3.10 Threshold while converting
   The trim_converting bench reads the comparator's threshold at every
   decision of conversions 991 and 31 at trim codes 0, 15, 16 and 31, one
   transient a code. The plates are fed through 100 ohm into the 10.24 pF
   arrays with the ideal register's residues times k = 0.953, and LCK
   through 50 ohm with 0.5 ns edges at 2.6 MHz. The preamplifier sits at a
   rail for the first trials, so its output says nothing about the
   threshold there. The plates were first moved to the rest threshold
   +-1 mV for the last 40 ns before each falling edge, which read 56 mV at
   the second decision at codes 15 and 16 alike, because the preamplifier
   needs most of the 192 ns high phase to recover from a rail. A read
   decision now holds the probe level from its rising LCK edge to 20 ns
   after its falling edge, which is the decision of a neighbouring code
   whose residue there lies near the threshold, and then its residue for
   the rest of the evaluation. When every decision was read so, the high
   phases of the earlier decisions were missing from the history and code
   31 read 1.31 mV at tt, so each conversion now runs five times and copy k
   reads decisions k + 1 and k + 6. In runs by hand at tt and code 31
   (extracted, PMOS trim), two copies read 2.69 mV, three 3.11 mV, and five
   and ten copies both 3.337 mV. A largest step of 0.25 ns instead of 1 ns
   moved no reading by more than 0.0015 mV. The gain and the rest threshold
   come from four rest cycles at the DC balance point +-1 mV in the same
   transient.

   On the PMOS-source trim the row failed at every corner (``signoff sim
   signoff/alder.toml trim_converting --corner C``, extracted): 3.382,
   4.351 and 3.048 mV at tt, slow and fast, each at decision 4 of
   conversion 991 at code 0 or of conversion 31 at code 31, where every
   unit feeds the output that goes to the rail, against 0.08 mV at codes 15
   and 16. The schematic read 2.666 mV at tt. On the NMOS sinks, in the clean-clone
   CI run of commit d8a0273 (extracted), the row still fails: 0.6049,
   1.3529 and 0.5631 mV at tt, slow and fast, at decision 2 or 3, and at
   codes 15 and 16 too (0.4311, 1.1260 and 0.1492 mV), so the shift no
   longer follows the trim's share of current. It stays listed in
   signoff/pending after this first attempt. A suspected cause, not yet run:
   the NMOS switches of the units on the output that sits at the rail cut
   off, and their unit and twin nodes recharge from that output after it.
   Each code took 328 to 434 s of ngspice CPU in that run. Each read copy
   now ends at its last read decision, and the transient takes steps of up
   to 2 ns (section 4.8).

3.11 Trim step through the ports
   Through the ports the step between the trim's bracketing codes read
   0.5976 mV at tt, on nominal devices and on both mismatch samples, and it
   was compared with the DC sweep's 0.66 to 0.674 mV over k. The clocked
   comparator steps less than its DC sweep (section 2.14): with the PMOS
   sources the bare comparator's codes 15 and 16 tripped 0.571 mV apart
   (0.574 mV with the converter's 192 ns phases). In the port-decision deck
   (nominal, schematic, run by hand with the top plates saved), TOPN - TOPP
   at the first latch edge moved 0.9528 times the port input, against
   Cs / (Cs + Cp) = 0.9532 from the block runs, the trim lines sat at the
   rails, and the trim bias was 0.6807 V at both codes, 2.9 mV below its
   operating point. The ports therefore read the clocked step over k
   (0.5713 / 0.9532 = 0.5993 mV, within the 12 uV bisection of 0.5977 mV).
   adc_trim now prints the port step, the step at the converter's own
   comparator pins (TOPN - TOPP 1 ns before the first latch edge at each
   bracketing code's boundary) and k, and row port_step holds
   100 x |port step / (pin step / k) - 1| to 3 %. On the PMOS trim it read
   0.138 and 0.151 % on the two samples (``signoff sim signoff/alder.toml
   adc_trim --corner tt --samples 2``, schematic). The bare comparator's
   deck draws other mismatch values, and its step read 0.5391 mV on both
   samples, 5.7 % off, so the row does not use it. On the
   NMOS sinks with their twins, sample 1 of the clean-clone CI run of
   commit d8a0273 read a port step of 0.6914 mV, a pin step of 0.6620 mV
   and k = 0.95743, an error of 0.007 %, and left 0.334 mV at the boundary
   (schematic); sample 2 read an error of 0.007 % and 0.334 mV too.

4 Build and test
----------------

4.1 pip refused by Debian's Python
   With Debian's own python3 first on PATH, ``python3 -m pip install`` stops
   with "externally-managed-environment" (PEP 668), so CI failed before it
   built anything. pytest and every Python bench now run from a virtual
   environment under build/venv, which ``make setup`` makes.

4.2 Comparator deck test left on the binary trim
   The unary trim changed the comparator deck from five trim pins to 62
   trim lines, but tests/test_trim.py still looked for the five pins and
   passed a netlist with no comparator in it, so pytest failed on a clean
   checkout. The test now gives the deck the three leaves and checks the 62
   lines and the level's include.

4.3 A small residual read as a missing unit
   In one port-trim run (the second of section 3.8), sample 2 left
   0.0176 mV at the boundary,
   and signoff refused the port_trimmed_offset figure as one that "seems
   not to be printed in mV" (``signoff sim signoff/alder.toml adc_trim
   --corner tt``). The figure is in mV and is that small because the
   bisection resolves 20 uV, so the adc_trim bench lists it in
   ``as_printed``.

4.4 Gate-level run on Debian's Icarus
   In the review of the specification's landing, with Debian's own tools
   first on PATH, the flow bench exited 1 under Icarus 12 and six rows gave
   no value. Icarus 12 compiles the kit's cell models with a 'sorry' for
   each conditional edge path, but it does not drive the delayed clock and
   data nets of the cells' timing checks, which the flip-flops' primitives
   read. Compiling with
   ``-gno-specify`` does not help: a sg13g2_dfrbp_1 alone in Icarus 12 read
   x after a clock edge with and without it, and 1 and 0 in Icarus 13.
   .ci/run now puts the first Icarus of version 13 or later on PATH ahead of
   the others and stops when there is none, and the flow bench fails with
   that reason on an older one.

4.5 CI past its CPU budget
   The clean-clone CI run of commit 0202611 took 400.5 CPU-minutes and
   1 h 28 min on 8 cores (design review, C3), against a budget of 200
   CPU-minutes and 45 minutes. Each bench was first run once at one corner
   on that commit, side by side on the 8 cores (``signoff sim
   signoff/alder.toml BENCH --corner C -j 1``, user time from GNU time), and
   each saving of sections 4.6 to 4.12 was counted against it. The table
   gives the user time of those runs and of the same runs after the change,
   with the commit that made each.

   ===============  ======  ====================  ===========  ====================
   Bench            Corner  Runs                  Before (s)   After (s), commit
   ===============  ======  ====================  ===========  ====================
   offset           slow    nominal, 2 samples    425.2        120.7, 78b8a65
   adc              tt      nominal               905.3        see the CI run below
   adc_trim         tt      2 samples             3393.2       2238.8, 6df0321
   trim_converting  slow    nominal               1143.6       605.3, b8a0070
   model            tt      2 samples             47.8         26.5, aae1e3e
   noise            tt      nominal               76.9         unchanged
   decision         slow    nominal               150.8        41, by hand
   ===============  ======  ====================  ===========  ====================

   The adc bench's six-level transient, about 14 CPU-minutes a corner, was
   left as it is: with steps of up to 10 ns instead of 5 ns it read the same
   codes, power and droop at tt, but the top-plate difference against the
   model moved from 0.0595 to 0.0805 mV, against a limit of 0.33 mV that
   the fast corner already nears. A first clean-clone CI run with the savings (commit
   437fecb, ``.ci/run`` under ``env -i`` with an empty HOME) took 204.3
   CPU-minutes and 49 min 53 s: alder 181.5, alder_comparator 7.8 and
   alder_crossings 10.5 CPU-minutes, the rest the build and pytest. Of
   alder's runs the three adc runs took 44.8 minutes, the two port trims
   36.1, the 63 offset runs 34.9, the three trim_converting runs 33.5 and
   the 60 model runs 10.7, with the two faults' reruns after them. The same
   ngspice deck run alone took 29.8 s of CPU and 32.1 to 36.3 s with eight
   copies side by side, so a full machine adds about 16 % to every run's
   CPU time. A second run (commit 697762b), with the port trim in a
   configuration of its own (section 4.12), took 202.5 CPU-minutes and
   39 min 25 s: alder 142.4, alder_ports 37.8, alder_comparator 7.2 and
   alder_crossings 10.5. The decision deck's larger step (section 4.9), the
   port trim's estimate of the bare code's boundary (section 4.10) and the
   converting bench's shorter schedule (section 4.8) followed it. The
   clean-clone run of commit b8a0070 then took 173.3 CPU-minutes and
   37 min 05 s: alder 129.5 (6 cores, 32 min 28 s), alder_ports 24.1
   (2 cores, 14 min 41 s), alder_comparator 6.2 and alder_crossings 8.9
   CPU-minutes (one core each), with every row reading as in the run of
   697762b but decision_time (6.1601 against 6.1724 ns). The clean-clone
   run of commit 3a67da2, whose change from b8a0070 is in the documents
   only, took 289.3 CPU-minutes and 57 min 48 s on a later machine: alder
   217.3, alder_ports 41.4, alder_crossings 15.8 and alder_comparator 8.8,
   1.4 to 1.8 times the figures of b8a0070, with the same verdicts and
   every row as before but trim_converting at fast (0.5619 against
   0.5618 mV, extracted). On that machine the model bench at tt on two
   samples (section 4.6, 26.5 s of CPU at commit aae1e3e) took 42.45 and
   42.62 s of CPU, run alone (``signoff sim signoff/alder.toml model
   --corner tt --samples 2 -j 1`` in the clone of that run), so the same
   decks ran about 1.6 times slower there. The budget is counted on the
   machine that runs CI, so ci_cpu_budget is listed in signoff/pending
   again. The clean-clone run of commit a2aad86, which adds only these
   records, took 308.8 CPU-minutes and 1 h 04 min 04 s on the same machine
   (alder 233.0, alder_ports 42.9, alder_crossings 16.3 and
   alder_comparator 9.7), with the same verdicts and readings as the run
   of 3a67da2.

   The CI run of commit 0b5ca4f on the machine that lands commits exited 2
   after 4094 s. The tail that it printed shows alder_ports passing and the
   configurations' times, alder 15400.2 s of user time (3685.1 s wall),
   alder_ports 2879.1, alder_crossings 1106.2 and alder_comparator 611.1,
   5 to 13 % more than in the run of a2aad86 here; the configuration that
   failed is not in that tail. Every run's wall time in the run of a2aad86,
   from the birth of its log to its last write (the time that signoff's
   time-out counts), left three benches less than a factor of 1.4 below
   their time-outs: sample_step 103 s against 2 minutes, adc 1462 s
   against 30 and trim_converting 1147 s against 25. Every other run,
   the faults' reruns too, stayed at least a factor of 1.6 below. The
   clean-clone run of commit a2e8866, with longer time-outs, exited 0
   after 342.1 CPU-minutes and 1 h 09 min 29 s (alder 260.2, alder_ports
   48.1, alder_crossings 17.3 and alder_comparator 9.9), with the same
   verdicts, the four faults caught and every row as in the run of
   b8a0070; there the longest sample_step run took 126 s, past the earlier
   2 minutes. Every bench that a row reads was then given a time-out of at
   least twice its longest run's wall time in either run: adc 55 minutes (1621
   s), trim_converting 45 (1339 s), sample_step 5 (126 s), noise 4 (97 s),
   offset 7 (its fault's rerun took 187 s), flow 7 (178 s), the port trim
   60 (1717 s), and in alder_crossings offset 7 (183 s), clkgen_overlap 3
   (77 s) and driver_settle 2 (49 s). The clean-clone run of commit
   b150b2f, with those time-outs, exited 0 after 315.3 CPU-minutes and
   1 h 03 min 26 s (alder 236.7, alder_ports 44.8, alder_crossings 16.9
   and alder_comparator 10.1), with the same verdicts and faults and every
   row as in the run of b8a0070 but trim_converting at fast (0.5619
   against 0.5618 mV, extracted). Its longest run of each bench took at
   most 0.46 of its time-out but clkgen_overlap's, 90 s against 3
   minutes, so that bench now has 4. The clean-clone run of commit
   162760a, with that change, exited 0 after 338.6 CPU-minutes and
   1 h 08 min 42 s (alder 256.5, alder_ports 46.8, alder_crossings 18.2
   and alder_comparator 9.8), with the same verdicts and faults and every
   row as in the run of b8a0070; its longest run of each bench took at
   most 0.48 of its time-out (adc, 1591 s against 55 minutes).

4.6 Trim sweep through gmin stepping
   The trim sweep (alder.blocks.trim_sweep, in the offset, model, adc,
   adc_trim and trim_converting benches) nested 13 inputs inside 32 codes,
   and each code step moved the trim lines and the input from one end of
   the span to the other at once, which starts Newton far from the
   solution. On slow sample 1 (extracted, run by hand) the nested sweep took
   30.2 s of CPU. One sweep a code, each from its own operating point, took
   4.9 s there and gave the same balance points within 0.5 nV, but at tt
   (the model bench's deck of sample 1) it took 22.5 s against 18.0 s,
   because 26 of the 32 operating points needed dynamic gmin stepping, and
   at fast 17 s with 31. The sweep is now one DC sweep of a single source
   through every point: each code's 13 inputs, the direction alternating,
   and between two codes seven steps at the input where the sweep turns, in
   which the trim lines ramp from one code's levels to the next. Every
   point then starts from the last. With three steps between codes the tt
   deck still met 22 gmin steppings and took 15.2 s, with seven and fifteen
   one each, 3.9 and 5.0 s. With seven the sweep takes 3.9 s at tt, 4.6 s at
   slow and 5.8 s at fast, and its balance points lie within 0.11 uV of the
   nested sweep's (tt and slow) and within 0.02 uV of the per-code sweep's
   (fast). The model bench at tt on two samples took 26.5 s of CPU against
   47.8 s, with the same SNDR and DNL and trim shifts that moved in the
   fourth decimal of a millivolt (``signoff sim signoff/alder.toml model
   --corner tt --samples 2``, extracted).

4.7 Trim decisions read at a second evaluation
   Each trim decision was one transient of two 10 ns reset and evaluation
   cycles, read at the end of the second, about 3.4 s on the extraction. A
   decision now starts from an operating point with the latch in reset and
   the plates already at its input, holds reset for 2 ns and reads its one
   evaluation, which is how the converter reads a settled preamplifier. The
   offset bench also starts its bisections from the DC sweep's balance
   points: the walk from the code nearest the input, the lower bracketing
   code between the input and one DC step beyond it, and every further code
   within 75 uV (0.15 mV two codes or more away) of its nearest known
   neighbour's trip point plus the DC step, at the same resolution. The
   memory check keeps its two evaluations and its 192 ns reset before the
   read one, and its first evaluation now also follows the operating point
   after 2 ns. The table gives each figure at slow before and after
   (``signoff sim signoff/alder.toml offset --corner slow --samples 2``,
   extracted, commits 0202611 and 78b8a65):

   ==================  =================  =================  =================
   Figure              slow               sample 1           sample 2
   ==================  =================  =================  =================
   kept code           15 / 16            14 / 15            15 / 15
   residual low (mV)   -0.2402 / -0.4412  -0.1699 / -0.3789  -0.1230 / -0.3279
   residual high (mV)  0.4277 / 0.2266    0.4746 / 0.2794    0.5449 / 0.3428
   trimmed_mv          0.1855 / 0.2032    0.0879 / 0.4747    0.0996 / 0.3045
   untrimmed_mv        0.0938 / -0.1073   0.8084 / 0.6024    0.2109 / 0.0075
   decisions           66 / 54            41 / 29            32 / 24
   ==================  =================  =================  =================

   The new reading moved the residuals by -0.19 to -0.21 mV while the
   brackets, the clocked step and the DC figures held, so the kept code moved
   by one on the nominal run and on sample 1. On the nominal run the clocked
   span read 10.3478 mV against 10.2883 mV, the clocked middle step 0.6678
   against 0.6680 mV, and the trip after a 0 and after a 1 0.3274 and
   0.2805 mV against -0.2723 and -0.3191 mV, because they are read at the
   new kept code; their difference held (0.0469 mV). The three runs took
   121 s of CPU against 425 s. On the schematic at tt the kept code went
   from 15 to 16 on a near tie (residuals -0.3223 and +0.3340 mV against
   -0.3267 and +0.3225 mV, before the fix below), and the adc bench's own
   search keeps 16 instead of 15 there; the six-level run at tt then read
   the same codes and 23.572 uW, with the top-plate difference against the
   model at 0.0595 against 0.0600 mV (clean-clone run of commit b8a0070).
   Over the 60 samples of that run offset_trimmed reached 0.8249 mV (slow
   sample 11), against 0.639 mV in the clean-clone run of commit d8a0273,
   and offset_sigma read 1.1533 mV. Two evaluations of the same input
   with a full 192 ns reset between them read 0.2969 mV at slow on code 16,
   against 0.2031 mV for the one evaluation, so the preamplifier still holds
   about 0.09 mV of the first decision after the converter's own reset
   phase. That memory is the next work on the comparator.

   The first version of the one-evaluation read set only the plates' PWL
   values, and ngspice takes a source's DC value for the operating point,
   so every decision's operating point sat at zero input and the plates
   stepped to the input at the start of the transient. The DC value now
   holds the input too. On slow sample 1 this moved both residuals by
   11 uV, and the nominal run and sample 2 read the same to 0.1 uV. The
   hold before the evaluation read the same trip point at 1, 2 and 5 ns. A
   largest step of 0.25 ns read every trip point of the nominal fast run and
   two samples exactly as 0.1 ns did, in 206 s of CPU against 233 s, while
   0.5 ns moved every residual by about +11 uV, so the decisions now take
   0.25 ns. Every decision's operating point needs dynamic gmin stepping,
   and skipping the direct Newton attempt ahead of it (noopiter) read the
   same figures on the nominal run and two samples at tt in 138.3 s of CPU
   against 150.6 s, the two versions side by side, so the decks now set it.
   At fast the saving was within the spread of the timing.

4.8 Converting bench in fewer cycles
   The trim_converting bench simulated 149 cycles a code with steps of up
   to 1 ns, 265 to 292 s of CPU a code at slow. The three tracking cycles
   at 0 V ahead of each conversion clear the preamplifier's memory of what
   came before them: after different earlier copies the threshold at the
   last tracking cycle differed by 1.3 uV at most, and decision 1 by
   0.1 uV. Each read copy now ends at its last read decision, 129 cycles a
   code (116 once the unread conversion below went), and the bench fails
   where that tracking threshold spreads by more
   than 0.01 mV over the read conversions. The largest step is 2 ns, which
   halves the time points. At slow (``signoff sim signoff/alder.toml
   trim_converting --corner slow``, extracted, both versions) every
   per-decision shift agreed with the old reading within 6.5 uV, the rest
   thresholds within 0.01 uV and the gains within 0.0002, and each code took
   152 to 165 s:

   ====  ==================  =============  ==============
   Code  Largest shift (mV)  Gain           CPU (s)
   ====  ==================  =============  ==============
   0     -1.3530 / -1.3474   5.933 / 5.933  291.6 / 165.3
   15    -1.1260 / -1.1221   6.024 / 6.025  289.9 / 152.7
   16    -1.1166 / -1.1127   6.024 / 6.025  264.8 / 151.6
   31    +1.2177 / +1.2125   5.938 / 5.939  267.2 / 155.0
   ====  ==================  =============  ==============

   A largest step of 4 ns took a third fewer time points again but moved
   the shifts by up to 18 uV, and 1.5 ns moved them by 3 uV for 23 % more
   time points than 2 ns. The row reads 0.6028, 1.3474 and 0.5618 mV at tt,
   slow and fast with 2 ns. The unread conversion ahead of the first copy
   is gone too, because its tracking cycles clear the history as well: at
   slow every per-decision shift, rest threshold, gain and drift read the
   same to 0.3 uV without it, in 605 s of CPU against 663 s, both run side
   by side (commit 5069721 and that commit without the conversion).

4.9 Decision deck step
   The decision deck's two 160 ns transients ran with their 0.02 ns print
   step as the largest step, 151 s of CPU at slow on the extraction. Run by
   hand on the same deck, 0.05 ns read 6.1776 ns against 6.1817 ns in 67 s,
   0.1 ns 6.1653 ns in 41 s and 0.2 ns 6.1272 ns in 28 s. The deck took
   0.05 ns at first, and then 0.1 ns, 17 ps from the finer reading against
   the limit of 60 ns, to bring CI under its budget (section 4.5).

4.10 Port decisions
   The port trim's decisions are whole-converter runs of about 40 s of CPU
   each, and the two samples took about 55 minutes each in the clean-clone
   run of commit 0202611. The procedure is the tester's walk from mid-scale
   and bisection to 20 uV, but the bisections now start from the bare
   comparator's step over k = 0.953: the lower bracketing code between
   +LSB/2, where the walk has decided it, and one step and 0.15 mV beyond,
   and the higher code within 0.15 mV of the lower one's boundary plus the
   step. A bracket that misses widens as before. Each run also stops 3 ns
   after the decision edge instead of a quarter period. On sample 2 at tt
   (``signoff sim signoff/alder.toml adc_trim --corner tt --samples 2``,
   schematic, both versions side by side) the port trim kept code 16 in 17
   decisions against 24, 802 s against 1193 s of wall time, and read:

   ======================  =========  =========
   Figure                  before     after
   ======================  =========  =========
   port_residual_low_mv    -0.3340    -0.3460
   port_residual_high_mv   0.3574     0.3489
   port_step_mv            0.6914     0.6949
   pin_step_mv             0.6620     0.6654
   port_step_error_pct     0.007      0.010
   ======================  =========  =========

   The boundaries moved by 12 uV at most, within the 20 uV bisection. On
   sample 1 the port trim kept code 12 in 30 decisions against 44 (1448 s
   against 2221 s of wall time), with boundaries of -0.4853 and +0.1979 mV
   against -0.4863 and +0.1934 mV, a port step of 0.6832 against
   0.6797 mV and an error of 0.042 against 0.045 %. Its bare comparator
   kept code 17, five codes from the port's, and the boundary at that code
   read 3.6199 against 3.6270 mV. That boundary cost about six
   whole-converter decisions of its own, so it is now bisected only where
   the port trim bisected the bare code anyway, and elsewhere estimated from
   the nearer bracketing code and the port step
   (bare_code_port_offset_estimate_mv), 3.6139 mV from the same sample's
   figures. The operating point of a port decision
   needs gmin stepping too, and with noopiter one decision took 39.7 s of
   CPU against 43.2 s, its plates moving by 3 nV.

4.11 Trim lines through kit buffers
   The decoder's 62 lines reached the trim switches through sg13g2_buf_1
   cells, four transistors each, so 248 of the whole converter's 816
   transistors sat on static lines. Each bank now holds sg13g2_inv_1 cells
   fed from the decoder's lines of the other polarity (DTHB into TH, DTH
   into THB), which the decoder gives anyway, and the converter holds 692
   transistors. One port decision took 37.1 s of CPU against 39.4 s, both
   run side by side, and its plate differential moved by 1.7 nV. The kit
   draws mismatch in the order of the deck's devices, and the drivers come
   ahead of the comparator, so every device after them now draws other
   values and the port trim's two samples are other parts: in the
   clean-clone run of commit 697762b sample 1 kept code 13 and left
   0.3379 mV, and sample 2 kept code 16 and left 0.0152 mV, with step
   errors of 0.006 and 0.028 %.

4.12 Port trim at the end of the run
   signoff runs a configuration's benches in the order of its rows, the
   locked rows first, so in the clean-clone run of commit 437fecb the two
   port trims, the longest single-thread runs, started 16 minutes into the
   converter's run and sample 1 ended 25 minutes later, with the faults'
   reruns still to come. The port trim's two rows now sit in
   signoff/alder_ports.toml with their bench, and make gives that
   configuration two cores, so both samples start with the run.

5 Comparator layout
-------------------

5.1 Singular node between two bias resistor bars
   On the extracted comparator, 8 of the first 17 mismatch samples at tt
   stopped in the trim-shift sweep with "singular matrix: check node
   xdut.r6.r2" (or another junction of the seven rppd bars), while the
   schematic's single rppd never did (``signoff sim signoff/alder.toml
   offset``). Each sweep's operating point needs gmin stepping, because the
   SR latch has two stable states, and during the stepping a node between
   two bars was left without a conductance for one step. The sweep deck
   now puts 1 Tohm on every node (``.option rshunt=1e12``), as the
   decision deck already did; on the failing sample the 32 shifts moved by
   0.1 uV at most.

5.2 Hand-written level taken for the extraction
   The first check of which comparator a bench simulates took any netlist
   that defines alder_comparator for the extracted layout. Under
   ``--schematic`` signoff copies the hand-written level, which also
   defines alder_comparator but holds only the three leaf instances, so the
   offset bench stopped with "the extracted layout comparator holds no
   transistors". A netlist is now extracted only where alder_comparator
   holds transistors itself, and the hand-written level is included only
   where the netlist does not define the cell at all (tests/test_netlist.py).

6 Model
-------

6.1 No seed on a nominal run
   The first whole-ADC run with the model stopped after its five-minute
   transient with "SIGNOFF_SEED is not set" (``signoff sim
   signoff/alder.toml adc --corner tt``). signoff sets the seed only for a
   mismatch sample. The model's noise draws now take seed 0 on a nominal
   run (alder.model.noise_seed), and a seed that is set but not a whole
   number still fails.

6.2 Comparator input beyond its linear range
   The model's top-plate differential read up to 5.9 mV (0.7 %) below the
   transistors' at the MSB decision of code 991 (0.9 V across the plates),
   while every decision within 16 LSB of threshold agreed to 0.074 mV
   (``signoff sim signoff/alder.toml adc --corner tt``, schematic). The
   model takes the comparator's input as its small-signal capacitance at
   balance (about 300 fF a side with differential drive, some 60 % of each
   plate's 500 fF of parasitic), and the pair's capacitance falls as it
   steers fully. Far from threshold the differential's size cannot move
   a decision, so the top-plate row compares the decisions within 16 LSB,
   the 30 mV of the balance sweep, and prints the figure over all 60
   decisions beside it.

6.3 A close agreement read as a missing unit
   The sampling-step bench's difference of model and transistors read
   0.0050 mV at slow, and signoff refused it as a figure that "seems not to
   be printed in mV" against its 0.195 mV limit (``signoff sim
   signoff/alder.toml sample_step --corner slow``, schematic). The figure is
   in mV and is that small because the model's tracking term (0.0073 mV)
   lies close to the transistors' held error (0.0101 mV), so the bench lists
   it in ``as_printed``, as section 4.3 did for the port trim.
