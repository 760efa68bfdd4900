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
