# Semper-bias real-number model

## 1 Model

The model of the macro is real-number SystemVerilog in model/semper_bias.sv (the top, whose ports are the macro's pins with the supply and the junction temperature as real inputs) and model/sb_reference.sv (the analog part). The top instantiates sb_ctrl from rtl/sb_ctrl.sv, so the control logic is in the path: pd, pdb and shunt[4:0] drive sb_reference. The ports of the top are listed below.

| port | direction | type | function |
|---|---|---|---|
| PD | input | logic | power-down, active high |
| TRIM[4:0] | input | logic | trim code, VREF rises with the code |
| vdd | input | real | supply (V) |
| temp | input | real | junction temperature (C) |
| VREF | output | real | reference voltage (V) |

VREF is 0 while pd is high, pdb is low, either is unknown, or the supply is below the power-on level. When PD falls with the supply up, or the supply passes the power-on level with PD low, VREF stays at 0 for a dead time and then rises with the output pole, R6 times the load. The dead time is chosen at every wake so that VREF enters the 0.5 % band around its final value at the measured wake time, from PD or from the power-on level, whatever the code. A TRIM change while awake moves VREF with the same pole. The supply and the temperature act quasi-statically. VREF is updated every 10 ns. An input that is not a number keeps VREF at 0, and VREF never carries NaN or infinity.

The model is compiled with the top first, because rtl/sb_ctrl.sv carries no timescale and takes the model's (Icarus notes this as a warning):

    iverilog -g2012 -Wall -o model.vvp model/semper_bias.sv model/sb_reference.sv rtl/sb_ctrl.sv bench.sv

Verilator 5.046 accepts the same three files with `verilator --lint-only -Wall --top-module semper_bias` and no warning.

## 2 Equations

The final value follows the architecture's temperature budget (section 3.1), written for the circuit as built. The pair's sources, R2 and R3 return to node s (about 0.14 V at typical) instead of ground, and the correction current reaches node a through R5 from r5. The current law at node a is therefore

    I_leg R2 = (V(a) - V(s)) + (R2/R1) (V(a) - V(d1)) + (R2/R5) (V(a) - V(r5))

with the CTAT term first, then the PTAT term and the correction. Node a is used rather than b because its equation is exact; a and b differ by the OTA offset, 0.11 mV at typical. The sum of the three terms over R2 meets the drain current of the leg into a within 0.02 % at 27 C (closure_27_pct of the model bench).

The model evaluates, with T' = temp - 27 C:

    I_leg R2   = CTAT(T') + PTAT(T') + CORR(T') + SUPPLY_GAIN (vdd - VDD_RUN)
    I_run      = RATIO(T') I_leg
    R6         = (R6_BASE + the segment of every bit whose shunt is open) (1 + R6_TC1 T' + R6_TC2 T'^2)
    VREF       = R6 I_run (1 + OUT_SLOPE VREF_RUN) / (1 + OUT_SLOPE R6 I_run)

CTAT, PTAT and CORR are cubic in T', RATIO is quadratic, and R2 is R2_OHM (1 + R2_TC1 T' + R2_TC2 T'^2). I_run is the output leg's current into a bench source held at VREF_RUN, and OUT_SLOPE is its relative fall per volt of VREF (output conductance of the leg and the cascode gates on VREF). The last line solves VREF = R6 I(VREF) in closed form. RATIO is taken against the leg current that the three terms give, so that the model meets the bench source's current at every temperature of the core loop runs.

## 3 Parameters

Every parameter is a real parameter of sb_reference, and the top has none. A bench sets another corner's set on the instance dut.reference by defparam, as the model bench does. The defaults are the typical corner, and the bench writes the set of any corner it runs into its folder. The parameters and the block runs that give them are listed below.

| parameter | unit | meaning | block run |
|---|---|---|---|
| VDD_ON | V | power-on level, 0.9 | set in the bench, below the specified 1.08 V |
| WAKE_PD_US | us | wake from PD to the 0.5 % band | wake run |
| WAKE_RAMP_US | us | wake from the power-on level to the 0.5 % band | wake run |
| LOAD_F | F | 5 pF load and 30 fF of estimated VREF wiring | set in the bench |
| VDD_RUN | V | supply of the core loop runs (the corner's) | core loop runs |
| CTAT_0 to CTAT_3 | V, V/K^n | V(a) - V(s) | core loop runs |
| PTAT_0 to PTAT_3 | V, V/K^n | (R2/R1) (V(a) - V(d1)) | core loop runs |
| CORR_0 to CORR_3 | V, V/K^n | (R2/R5) (V(a) - V(r5)) | core loop runs |
| SUPPLY_GAIN | V/V | change of I_leg R2 with the supply, from the output current | core loop runs at two supplies |
| R2_OHM, R2_TC1, R2_TC2 | Ohm, 1/K, 1/K^2 | R2 over temperature | core loop runs |
| RATIO_0 to RATIO_2 | 1, 1/K^n | output current over I_leg | core loop runs |
| VREF_RUN | V | bench source on VREF, 0.6 | core loop runs |
| OUT_SLOPE | 1/V | relative fall of the output current per volt of VREF | core loop runs at two VREF levels |
| R6_BASE_OHM | Ohm | R6 with every shunt closed | sb_trim runs |
| R6_SEG0_OHM to R6_SEG4_OHM | Ohm | step of each bit | sb_trim runs |
| R6_TC1, R6_TC2 | 1/K, 1/K^2 | R6 over temperature, mean over the codes | sb_trim runs |

The defaults are written by tools/semper/model_defaults.py, which `make model-defaults` runs after the model bench at tt_27c_1v20. It takes the run's semper_bias_params.svh and rewrites the value of every parameter of sb_reference.sv in place, to seven significant digits, keeping the names, comments and columns. The comment above the parameters is rewritten to name the corner and the commit of the run, so the circuit and the benches must be committed first (the target stops otherwise). The generator writes nothing and exits non-zero when a parameter of the file is missing from the module or the other way round, a name appears twice, or a value is not a finite number. The defaults as shipped come from the model bench at tt_27c_1v20 on commit 61bf41b, with the extracted core.

## 4 Model bench

The command bench model (benches/model.py, tools/semper/model_fit.py) runs at one corner, one ngspice at a time, in about 2 minutes 30 seconds. Its block runs are the following.

| run | circuit | points | gives |
|---|---|---|---|
| core loop | the top level with sb_trim taken out, VREF on a bench source; each point a wake from PD, read after 60 us | -40, -20, 0, 27, 45, 65 and 85 C at 0.6 V; 27 C at 0.63 V; 27 C at the corner's supply plus or minus 60 mV | terms, R2, RATIO, OUT_SLOPE, SUPPLY_GAIN |
| sb_trim | sb_trim alone, shunt gates on bench sources, out held at 0.6 V | every code at the seven temperatures | R6 base, segments and tempco |
| wake | the whole macro at code 16, 1 us supply ramp with PD low, PD high from 50 to 70 us | one transient of 130 us | both wake times |

A core loop point counts only where the output current moved by less than 1e-4 of itself over its last 10 us and the pair holds at least two thermal voltages between a and d1. The extraction renames devices inside sb_core, so the bench probes the nets a, b, d1, s and r5 and reads devices of sb_mirror, which stays a schematic. At ss_m40c_1v08 the core settles with a time constant near 3 us at 85 C, which a 40 us point did not cover.

The bench then writes semper_bias_params.svh (defparam lines) and model_bench.sv into its folder, runs the model in Icarus (the same wake, then the drift grid of -40 to 85 C in 5 K steps at the corner's supply, 50 us a point), and runs the transistors over the same grid with the trim search and the drift sweep of the drift bench, at the code that the transistor trim chooses at 27 C and 1.2 V. It prints vref_error_mv, the largest |model - transistors| over the grid, with the code, both drifts, both wake times of each and the parameters. Any failed simulation, compile or reading exits non-zero.

The fitted model shows that the equations follow the transistors at any corner, but the chip team runs the model as shipped, on its defaults. The bench therefore runs the same three files a second time without defparam, at the same code, grid, supply and wake stimulus, and writes shipped_bench.sv and shipped_wake.txt. The figures of that run are listed below.

| figure | unit | meaning |
|---|---|---|
| shipped_error_mv | mV | largest \|model as shipped - transistors\| over the grid, measured as vref_error_mv |
| shipped_drift_ppm | ppm/C | box drift of the model as shipped |
| shipped_wake_pd_us | us | wake of the model as shipped from PD |
| shipped_wake_ramp_us | us | wake of the model as shipped from the power-on level |

The row model_shipped holds shipped_error_mv within 1.5 mV at tt_27c_1v20 only, because the defaults are that corner's parameters. A change of the core that leaves the defaults stale fails this row until `make model-defaults` is run.

Run it at one corner with

    signoff sim -j 1 signoff/semper_bias.toml model --corner tt_27c_1v20 --samples 0

## 5 Figures

The figures below come from the model bench on the extracted core in `make signoff` (signoff 1.6c) on commit 0dbb8cc, whose defaults were written by `make model-defaults` on commit 61bf41b, the same circuit. The rows model_agreement and model_shipped allow 1.5 mV.

| figure | tt_27c_1v20 | ss_m40c_1v08 | ff_85c_1v32 |
|---|---|---|---|
| trim code | 16 | 8 | 21 |
| vref_error_mv, largest over -40 to 85 C (mV) | 0.423 | 0.364 | 0.631 |
| model less transistors at 27 C (mV) | -0.176 | -0.132 | -0.352 |
| box drift, transistors / model (ppm/C) | 38.70 / 37.00 | 56.62 / 51.28 | 116.11 / 118.90 |
| wake from PD at code 16, transistors / model (us) | 14.72 / 14.74 | 19.56 / 19.58 | 12.03 / 12.04 |
| wake from the power-on level at code 16, transistors / model (us) | 14.23 / 14.23 | 18.48 / 18.49 | 11.83 / 11.84 |
| worst R6 fit over the 32 codes at 27 C (Ohm) | 0.66 | 0.40 | 2.22 |
| shipped_error_mv, model as shipped (mV) | 0.423 | | |
| box drift and wakes of the model as shipped (ppm/C, us) | 37.00, 14.74, 14.23 | | |

The model as shipped carries the typical corner's parameters, so at ss_m40c_1v08 and ff_85c_1v32 it differs from the transistors by 27.5 and 18.2 mV in the same run, which no row judges.

The planted fault trim_shunts_crossed crosses the shunt outputs of bits 4 and 2 in the netlist of sb_ctrl. In the fault run of the same `make signoff` the model bench gave 39.6 mV at tt_27c_1v20 (code 4), where the model at the chosen code lies 12 LSB from the transistors, and 0.36 and 0.63 mV at ss_m40c_1v08 and ff_85c_1v32, whose codes (8 and 21) set both bits alike; the row fails at tt_27c_1v20.
