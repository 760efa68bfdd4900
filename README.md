# ALDER

ALDER is a 10-bit, 200 kS/s differential SAR ADC for the ECG channel of a
wearable patch, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V,
0 to 85 C). Each input has a binary-weighted array of 1024 cap_cmim units of
10 fF that samples on its bottom plates while the top plates sit at VCM. A
preamplifier with a 31-unit thermometer offset trim, decoded from five pins,
drives a PMOS-input StrongARM latch, and the non-redundant
successive-approximation register of an area-efficient 4-bit design, carried
to ten bits, steers the drivers. A conversion takes 13 cycles of a 2.6 MHz
clock. The datasheet, doc/datasheet.rst, gives the design, ports, timing,
trim procedure, model and every result with the run that made it.

## Block diagram

One DAC side is shown. The N side is its mirror, driven by the code itself
instead of the inverted code.

```
            SAMPLE --> clkgen --> TS, BS, EN (non-overlapping)     CLK --> clkgen --> LCK
                                                                                       |
 VINP -[1k]-> tgate[b] --+                                                             v
                         +-- bottom plate b --||-- 2^b x 10 fF --+-- TOPP -- preamp -- latch -- SR --> COMP
 VREF ------> driver[b] -+   (b = 9..0, dummy)                  |          (+ trim)    ^
                                                         VCM -- topsw             TOPN (N side)
 COMP, CLK, RST_N --> register (SystemVerilog) --> SAMPLE, B[9:0], EOC, DOUT[9:0]
 TRIM[4:0] --> decoder (SystemVerilog) --> TH[31:1], THB[31:1] --> trim units
```

## Results

The table gives each row of the specification and the project's own rows
with its worst figure over corners and samples, from the clean-clone CI run
of commit b8a0070 (`signoff run` of signoff/alder.toml and
signoff/alder_ports.toml, see Building and testing). The datasheet,
section 5, gives every corner. The comparator rows run on the drawn
comparator's extraction, the whole-ADC rows on the schematic, and the SNDR
and DNL on the model, whose parameters come from block simulations of the
same run.

| Row                 | Limit                   | Worst figure                                  | Source    |
|---------------------|-------------------------|-----------------------------------------------|-----------|
| code_error_typ      | at most 1 LSB, tt       | 0 LSB (six levels exact)                      | schematic |
| code_error          | at most 2 LSB           | 0 LSB                                         | schematic |
| power               | at most 100 uW, tt      | 23.57 uW analog, plus 5.46 uW logic           | schematic, routed |
| offset_trimmed      | at most 1.5 mV          | 0.825 mV (slow, 20 samples a corner)          | extracted |
| trim_span           | at least 10 mV          | 10.049 mV (fast)                              | extracted |
| trim_step           | at most 0.7 mV          | 0.6734 mV (slow)                              | extracted |
| noise               | at most 0.4 mV rms, tt  | 0.076 mV rms, .noise estimate                 | extracted |
| decision_time       | at most 60 ns, slow     | 6.16 ns                                       | extracted |
| offset_sigma        | at most 3 mV (stretch)  | 1.153 mV                                      | extracted |
| sndr                | at least 57 dB          | 60.66 dB (slow, 20 samples a corner)          | model     |
| dnl                 | at most 0.5 LSB (stretch) | 0.170 LSB without the comparator's memory (datasheet, section 10) | model |
| model_agreement     | at most 1 LSB           | 0 LSB                                         | model and schematic |
| logic_bench, logic_reset | 0                  | 0 failures, 0 unknowns                        | RTL       |
| route_violations    | 0                       | 0                                             | routed    |
| setup and hold slack | at least 0 ns          | hold 0.0889 ns at the fast Liberty corner     | routed    |
| port_trimmed_offset (own) | at most 1.5 mV    | 0.338 mV (2 samples, tt)                      | schematic |
| port_step (own)     | at most 3 %             | 0.028 % (2 samples, tt)                       | schematic |
| trim_step_mismatch (own) | at most 0.7 mV     | 0.6963 mV (60 samples)                        | extracted |
| kit_rule_violations (own) | 0                 | 0                                             | layout    |
| trim_converting (own) | at most 0.2 mV        | 1.347 mV (slow), missed                       | extracted |
| model_top_plate (own) | at most 0.33 mV       | 0.207 mV (fast)                               | model and schematic |
| model_tracking (own) | at most 0.195 mV       | 0.045 mV (fast)                               | model and schematic |
| gate_level (own)    | 0                       | 0 failures, 1024 codes                        | routed    |

Seven items stay open in signoff/pending, and CI prints them. The kit's DRC
deck misses two of the specification's rules, for which the project's own
count stands in (kit_deck_rules). The clean-clone CI run of commit 162760a
took 338.6 CPU-minutes against a budget of 200 (ci_cpu_budget). The
threshold still moves by up to 1.35 mV within a conversion at slow against
0.2 mV, because the preamplifier remembers the previous decision
(alder:spec:trim_converting), and the trim's span misses 10 mV at one
crossing of the ranges (alder_crossings:spec:trim_span). The drawn DAC
array, the Verilog-A view and the split-capacitor array are not built yet.

## Building and testing

The project needs the tools below, the IHP SG13G2 PDK under PDK_ROOT and
`signoff`, the sign-off command installed on the design machines. Only a
last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list. The versions are those
of the machine that ran CI.

| Tool                             | Version                                    |
|----------------------------------|--------------------------------------------|
| ngspice, libngspice              | 45                                         |
| xschem                           | 3.4.7                                      |
| Magic                            | 8.3.629                                    |
| Netgen                           | 1.5.321                                    |
| KLayout (Python module)          | 0.30.14                                    |
| Verilator                        | 5.046                                      |
| Icarus Verilog                   | 13.0 (12 leaves the kit's flip-flops at x) |
| Yosys                            | 0.69                                       |
| OpenROAD (OpenROAD-flow-scripts) | 26Q2                                       |
| signoff                          | 1.6c                                       |
| Python                           | 3.11 (pyenv) and 3.13 (Debian)             |

Python packages (numpy, matplotlib, pytest, KLayout's module) come from
requirements.txt into a virtual environment under build/venv. .ci/run puts
the first Icarus of version 13 or later on PATH ahead of the others.

Two commands do all the set-up on a fresh machine.

| Command           | Does                                                                          |
|-------------------|-------------------------------------------------------------------------------|
| `make six-levels` | builds the netlists, the co-simulation library and the comparator layout, then converts the six levels at the typical corner |
| `make check`      | builds everything, runs pytest, prints signoff/pending and runs `signoff run` on every configuration in signoff/, side by side |

CI runs .ci/run, which installs what it needs and calls `make check`.
From a clean clone of commit b8a0070, under `env -i` with an empty HOME and
Debian's own python3 first on PATH, it took 37 min 05 s on 8 cores and
173.3 CPU-minutes (the user time of .ci/run; CI's budget is 200). The
configurations ran side by side on their shares of the cores (`signoff run
-j`, set by make), alder_comparator and alder_ports ended with SIGNOFF PASS,
and alder and alder_crossings with SIGNOFF OPEN, each for its one row in
signoff/pending:

| Configuration    | Cores | CPU (user)  | Wall         |
|------------------|-------|-------------|--------------|
| alder            | 6     | 129.5 min   | 32 min 28 s  |
| alder_ports      | 2     | 24.1 min    | 14 min 41 s  |
| alder_comparator | 1     | 6.2 min     | 8 min 00 s   |
| alder_crossings  | 1     | 8.9 min     | 10 min 58 s  |

The clean-clone run of commit 3a67da2, whose change from b8a0070 is in
the documents only, ran the same way on a machine that ran the same decks
about 1.6 times slower. It took 289.3 CPU-minutes and 57 min 48 s: alder
217.3 (51 min 57 s), alder_ports 41.4 (24 min 53 s), alder_crossings 15.8
(18 min 45 s) and alder_comparator 8.8 CPU-minutes (10 min 59 s). The
verdicts were the same, the four planted faults were caught, and every row
read as in the run of b8a0070 but trim_converting at fast (0.5619 against
0.5618 mV, extracted). That run is past the budget, so ci_cpu_budget
stands in signoff/pending (design notes, section 4.5). The run of commit
a2aad86, which adds only these records, took 308.8 CPU-minutes and
1 h 04 min 04 s on the same machine, with the same verdicts and readings.
There the longest sample_step run took 103 s against a time-out of 2
minutes, and adc and trim_converting ran within a factor of 1.4 of theirs,
so every bench that a row reads now has a time-out of at least twice its
longest run's wall time in the clean-clone runs on that machine (design
notes, section 4.5). With those time-outs the run of commit 162760a took
338.6 CPU-minutes and 1 h 08 min 42 s: alder 256.5 (1 h 01 min 30 s),
alder_ports 46.8 (28 min 14 s), alder_crossings 18.2 (21 min 56 s) and
alder_comparator 9.8 (12 min 00 s), with the same verdicts, the four
planted faults caught and every row as in the run of b8a0070, and no run
above 0.48 of its time-out. The runs of a2e8866 and b150b2f on the way
took 342.1 and 315.3 CPU-minutes.

The clean-clone run of commit 0202611, with the NMOS-sink trim,
had taken 400.5 CPU-minutes and 1 h 28 min. The design notes (section 4.5)
give each saving with its run, and two runs on the way: 204.3 CPU-minutes
and 49 min 53 s (commit 437fecb) and 202.5 CPU-minutes and 39 min 25 s
(commit 697762b). Before the NMOS sinks, runs took 27 min 09 s and
117.7 CPU-minutes (commit 4b5bda0), 23 min 56 s and 106.5 CPU-minutes
(98c6bb0), 25 min 20 s and 114.7 CPU-minutes (37e7d9f) and 28 min 41 s and
126.9 CPU-minutes (47c253d).

The model's bench ran 60 times for the sndr and dnl rows and 60 more under
the planted DAC fault, each run about 4.5 s of block simulations and 0.2 s
of model in the CI run of commit b8a0070, by the times that the runs print.

Runs outside CI are make targets, and their results are kept in the
datasheet and the design review: `make layout`, `make plots`,
`make model-records`, `make model-seeds`, `make adc-extracted`,
`make adc-mismatch`, `make crossings`, `make comparator-review` and
`make dac-benches`. The design notes (doc/design_notes.rst) keep each design
failure met on the way, and the design review (doc/design_review.rst) the
faults found in the plan with the runs that cover them.
