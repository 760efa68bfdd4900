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
   and the fast corner keeps 0.095 ns of hold slack after the 5 % derate.

1.7 Verilator on the routed netlist
   With the kit's cell models Verilator kept SAMPLE high on the routed
   netlist, while Icarus converted it correctly. Gate-level runs use Icarus.
