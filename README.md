# bilclamp

bilclamp is a voltage-clamp current-readout channel for nanopore and
lipid-bilayer sensing arrays on SKY130. It holds the electrode at a command
voltage of 0.3 to 0.7 V and reads its current with a capacitive-feedback
integrator that is reset every 50 us frame, with correlated double sampling
(CDS) by an off-chip ADC. A switched-capacitor post amplifier adds a gain of
1, 5 or 10, an RC low-pass limits the bandwidth, and a PMOS source follower
drives the 2 pF ADC sampling capacitor. A SystemVerilog sequencer derives
every switch phase and both CDS strobes from a 1 MHz clock. Each frame gives

    I = C_F (V_f - V_i) / (G dt),   dt = 37 us

with a full scale of +/-300 pA at C_F = 100 fF and G = 1.

```
           Sin       X                C_F bank (100 fF or 1 pF)    C1 (G units)   C2
 in ------/ /-----+---------+------+-----||-----+            +--||--+---||----+
 (10 GOhm ||      |         |      |  S2    S1  |            |      |   rst   |
  47 pF)   Ctest ===  dummy |      +-/ /--M--/ /+            |      +---/ /---+
           tramp--+         |           S3|     |   vint     |   -  |         |  vpost        vlpf
                            +-------[- OTA1 ]---+------------+--[ OTA2 ]------+--R--+--[PMOS SF]-- out
                 vcmd (vclamp) -----[+      ]              vmid-[+    ]             C     (2 pF ADC)
 clk, rst_n, cf_sel, gain, test --> [ sequencer ] --> sin rst_int restore rst_post tst_en samp_i samp_f cf ga gb
 ibias -------------------------> [ bias ] --> OTA and follower bias, vmid
```

## Results

The table gives the specification's rows as the last whole sign-off run
printed them (`.ci/run` in a clean clone of commit 40c062c on 2026-12-21,
which runs `signoff run` on `signoff/bilclamp.toml`,
`signoff/crossings.toml`, `signoff/integ_core.toml` and
`signoff/readout.toml`; all four ended SIGNOFF PASS). The integrator core
is drawn, extracted with Magic (capacitance only) and simulated as
extracted in every row that contains it, from Magic's netlist with the
parallel fingers of each transistor merged. The readout (post amplifier,
low-pass, follower and bias) is drawn and passes its own configuration
extracted, but the channel's rows still simulate it from its schematic
with junction areas and without wire loads, because with both blocks
drawn two of them miss (`signoff/pending`, row readout_in_channel). Each figure is the worst of
the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and
ff_hot (1.98 V, 70 C, res and cap low). The datasheet gives every row at
each corner.

| Row | Limit | Worst figure | Where | From | Status |
|---|---|---|---|---|---|
| noise, irn_pa | at most 2.5 pA (stretch 1.5) | 1.03 pA | ff_hot, vcmd 0.7 V | extracted core, readout schematic | met, stretch met |
| linearity, inl_pct | at most 1% | 0.20% | ff_hot, vcmd 0.7 V | extracted core, readout schematic | met |
| clamp offset, vos_mv | mean -/+ 3 sigma within +/-8 mV | -2.01 mV | ss_cold, 40 samples | extracted core | met |
| reset, err_mv | at most 1 mV | 0.007 mV | ff_hot | extracted core | met |
| test readback, err_pct | +/-3%, corners and 40 samples | +0.16% | ss_cold, sample 8 | extracted core | met |
| leakage, ileak_pa | at most 2 pA at 70 C | 0.002 pA | ff_hot | extracted core | met |
| power, p_mw | at most 1.6 mW at tt | 1.46 mW | tt | extracted core, sequencer as transistors | met |
| chain, typical, err_pct | +/-10% at tt, with C_F at its value at the corner | -1.64% | tt | extracted core, sequencer co-simulated | met |
| chain, err_pct | +/-10% at every corner, with C_F at its value at the corner | -2.46% | ff_hot | extracted core, sequencer co-simulated | met |
| integrate, reset and post-amplifier margins | at least 45 degrees | 89.4, 63.7 and 57.7 degrees | ff_hot, ss_cold, ff_hot | schematic, one operating point | met |
| model agreement, model.err_pct | +/-2% at every corner | -0.24% | ss_cold | model against extracted core, readout schematic | met |
| logic bench, logic.failures | 0 | 0 | | RTL and model in Icarus | met |
| reset test, logic.unknown_outputs | 0 | 0 | | RTL and gate netlist in Icarus | met |
| flow, violations and slack | 0, and at least 0 ns | 0; 0.653 ns slow, 0.161 ns fast | | stock OpenROAD flow, sky130hd | met |
| drawn core: DRC, LVS, LEF, test readback alone | zero errors, match, true of the layout, +/-3% | 0, match, pass, +0.09% | tt, vcmd 0.7 V | extracted core | met |
| drawn readout: DRC, LVS, LEF, linearity alone | zero errors, match, true of the layout, at most 1% | 0, match, pass, 0.019% | tt, vcmd 0.7 V | extracted readout | met |

The project's own rows hold the reading that an ADC takes, the modes, the
restore, the T-switch, the input pair's headroom and the model. The noise
that a CDS reading carries, irn_sampled_pa, is 2.15 to 2.49 pA against
2.5 pA, and the first valid reading of a +200 pA step lies -0.41 to -0.75%
from its third reading against 1% (memory_pct). At G = 5 and 10 at 100 fF
and G = 1 at 1 pF the linearity is 0.35% of each mode's full scale at worst
and a full-scale step of either sign, read from a frame at the standing
current, lies -1.20 to -2.69% off against 3%. With -8, 0 and +8 mV between
vcmd and OTA1's reference, at both vcmd and after a vcmd step from 0.7 to
0.3 V made in the integrating phase or in the reset phase, the first valid
reading of a +200 pA step is -1.53 to -2.57% off, it comes in frame 3 after
rst_n, and vint ends the restore at least 161 mV inside its range. The
T-switch's gaps are 3.4 to 8.5 ns and its middle node stays at 0.14 V or
more. OTA1's input pair keeps 0.27 V or more beyond its saturation edge at
0.3 V input (ota deck, schematic). The model reads the +200 pA step -1.68
to -2.28% off (row: within 10%). Beside the rows, the chain reads a
pedestal of 0.14 to 1.9 mV and a zero-input current of 0.92 to 1.16 pA at
vcmd 0.3 V with the readout's schematic and -3.5 to -5.2 pA with both
blocks drawn (clean-clone run of commit d7a7862), and the gain error of a settled reading (gain_err_pct) is -1.12
to -1.72%, mostly the follower's gain and the extracted parasitic across
C_F, which the test capacitor calibrates, but not the MIM spread of C_F
itself (datasheet, section 1).

At the crossings of the ranges, fast transistors at 1.62 V and 70 C with
the passives high, and slow ones at 1.98 V and 0 C with the passives low,
`signoff/crossings.toml` holds the noise of a reading (2.17 to 2.49 pA),
the loop memory (-0.96 and -0.40%), every loop margin (66.7 degrees or
more) and the input pair's headroom (0.122 V or more), all met.

A whole run of `.ci/run` took 11 minutes 31 seconds on 8 cores on commit
40c062c, with about 49 CPU-minutes of benches. Before the core simulated
from its merged extraction, commit 30e6ce7 took 17 minutes 36 seconds on
8 cores and 51 minutes 1 second restricted to two (doc/bench_times.rst). The open items, with their reasons, are listed in
`signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`.

## Set-up and use

The project needs these tools, which CI checks for and does not install:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and Icarus Verilog | every bench; the whole-channel benches co-simulate the sequencer's RTL, and the model and logic benches run in Icarus |
| Yosys with read_slang | sequencer synthesis |
| OpenROAD with OpenSTA, and OpenROAD-flow-scripts in FLOW_HOME | the sequencer's stock flow and its timing |
| Magic, Netgen and KLayout with its Python module | the drawn integrator core, its DRC, LVS and extraction |
| SKY130A under PDK_ROOT | device models, device generators and standard cells |
| Python 3 with venv, and numpy, pytest and matplotlib from `requirements.txt` | measurement scripts, their tests and the datasheet's plots |

A Debian python3 is externally managed and refuses `pip install`, so the
Python packages go into a virtual environment under `build/`:

    python3 -m venv build/venv        # apt-get install python3-venv where it fails
    build/venv/bin/python -m pip install -r requirements.txt
    export PATH="$PWD/build/venv/bin:$PATH"

Two commands then do all the set-up on a fresh machine.

| Command | Does |
|---|---|
| `make demo` | builds the sequencer and the drawn core and runs the whole-channel bench (chain) at the typical corner, which prints the +200 pA readback error, the zero-input current, the pedestal and the frames to the first valid reading (about 2 minutes) |
| `make check` | the test command: builds the sequencer, both drawn blocks with their LEF abstracts and the core's merged extraction, runs pytest, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` makes that environment (installing `python3-venv`, and `make` or
`patch`, from Debian where they are missing) and calls `make check` with it
first on the path. A verdict
of SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It is not a sign-off.

While designing, one bench at one corner runs with
`signoff sim signoff/bilclamp.toml BENCH --corner tt`. Longer runs are make
targets whose results are recorded in `doc/one_off_runs.rst` and
`doc/bench_times.rst`: `make chain-gates` (the chain with the sequencer as
transistors), `make fullscale` (the mode bench on the three modes that no
row holds), `make noise-modes` (the noise bench at all six modes),
`make noise-budget` (the datasheet's noise budget table),
`make bath-vssa`, `make transient-noise`, `make crossings`, and on the model
`make events` and `make linearity-full` (which first fit the model at the
three corners with `make model-fits` unless `build/model` holds those
fits).
`make logic` runs the sequencer's Icarus benches and `make flow` the
OpenROAD flow into `build/`.

## Project layout

| Folder | Holds |
|---|---|
| ip/ | one SPICE subcircuit a file; `channel.spice` is the top, `bilclamp_channel`, with the cells `integ_core` and `readout` |
| rtl/ | the sequencer |
| model/ | the real-number model of the channel and its Icarus testbenches |
| flow/ | the sequencer's OpenROAD configuration, constraints and flow script |
| bench/ | one ngspice deck a bench; `bench/lib/` holds the electrode, the ADC sampler and shared stimulus, `bench/model/` the model's fit decks and script, `bench/logic/` the sequencer's testbenches |
| meas/ | CDS, linearity and model-fit code used by the bench scripts |
| layout/ | the klayout.db script of the integrator core, with the shared rows, MIM capacitors and metal 4 channel in rows.py and the OTA's rows and compensation in ota.py; its device cells and its picture |
| scripts/, mk/ | sequencer synthesis and its SPICE writer, the model's records, the datasheet's plots and table, make fragments, the one-off figure lister |
| oneoff/ | the configuration of the runs outside CI, with the crossing corners |
| signoff/ | the configurations of the channel, the drawn core and the readout, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, bench times; `doc/plots/` is written by `make plots` (scripts/plots.py, which needs matplotlib) from the last sign-off run, by scripts/model_plots.py from the model's records and by `make flow-plot`, and `doc/characteristics.rst` by scripts/characteristics.py from a run's values |
