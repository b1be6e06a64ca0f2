# Agrelta

Agrelta is a second-order, input-feedforward, 3-bit switched-capacitor
delta-sigma modulator on the SKY130 1.8 V devices, for bridge and shunt
sensor signals. It converts a ±1.0 V differential input at an oversampling
ratio of 64, in a fast mode (25 kHz band, 3.2 MHz clock) or a low-power mode
(6.25 kHz band, 0.8 MHz clock, OTA bias cut by four) chosen by the static pin
LP. The clock, reference rails 1.0 V apart and a 10 uA master bias come from
outside.

Two delaying integrators with unity coefficients feed a passive summer that
adds the input, the first and the second integrator outputs in the ratio
1 : 2 : 1. A flash of seven comparators, each a continuous-time
differential-difference preamplifier ahead of a StrongARM latch, quantises
the sum against a threshold string of its own, and a 28-unit res_high_po
ladder returns the decision to the first integrator.
Because the input reaches the quantizer directly, the integrators carry only
shaped quantization error, and the OTAs need only a ±0.4 V differential
swing. doc/integrator_histograms.png shows the integrator outputs of the
typical whole-circuit run.

## 1 Block diagram

```
                                                            x (1)
 INP, INN ──┬──────────────────────────────────────────────┐
            │                                              ▼
            │   ┌─────────────┐  v1   ┌─────────────┐ v2  ┌────────┐  U   ┌────────────┐
            └──►│ integrator1 ├──┬───►│ integrator2 ├────►│ summer ├─────►│ comparator │
                └──────▲──────┘  │    └─────────────┘ (1) │ 1:2:1  │      │ x 7        │
                       │         └───────────────────────►│        │      └─────┬──────┘
                       │                             (2)  └────────┘            │ T1..T7
                       │ DACP, DACN                                       ┌─────▼───────┐
                ┌──────┴───────┐  taps 0..28 ┌────────┐        CLK, RST_N ►│ tap_decoder ├──► DOUT[2:0]
                │ dac_switches │◄────────────┤ ladder │                    └──┬──┬───────┘
                └──────▲───────┘             └────────┘          RST_SYNC_N ◄─┘  │
                       └───────────────────── SEL0..SEL7 ────────────────────────┘

 clock_gen         CLK to PH1, PH1D, PH2, PH2D, their complements and STROBE
 reset_driver      common-mode reset (RST) and loop hold (HOLD) lines from the synchroniser
 bias              IBIAS and LP to the OTA and preamplifier bias lines
 cmfb_reference    sink replica, the first OTA's CMFB refresh reference
 refgen            VCMO = VDD/2 and VCMI = VDD/4
 threshold_string  comparator references, step 0.875 of the ladder's
```

## 2 Results

The table below is signoff's spec/table.md, with the row names added, from
the clean-clone `.ci/run` of commit be82038 on 2026-12-25 (`signoff run` of
both configurations, 8 cores, 66 minutes), which ended SIGNOFF PASS for
signoff/integrator1.toml and for signoff/agrelta.toml, with its three
planted faults caught. The first OTA's gain, margin and mismatch rows, the
conversion, power, start-up and agreement rows and the model's block runs
used the extracted ota1, sc_integrator1 and integrator1 (capacitance only),
with every other cell from its schematic. signoff's status column says "on
the schematic" for every row because each bench also holds schematic cells.
The SNDR rows come from the model (agrelta/model.py), built at each corner
from its own block runs, and the logic and flow rows from the RTL and the
stock OpenROAD flow. The first OTA's gain rows read the incremental gain
at the ends of the ±0.4 V swing as 20 mV chords, and the second OTA's rows
read 0.1 V chords across it. Every item that is not met or not run stands in
signoff/pending. doc/datasheet.rst gives the same figures with the model's
noise estimate and the CPU times.

| Row | Description | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| conversion_fast_typical | fast mode, whole modulator on transistors (schematic), typical | at most 10 | 0.618 | mV | tt | 0.618 | 0.618 | met on the schematic |
| conversion_low_power_typical | low-power mode, whole modulator on transistors (schematic), typical | at most 10 | 0.549 | mV | tt | 0.549 | 0.549 | met on the schematic |
| conversion_fast | fast mode, whole modulator on transistors (first integrator extracted once drawn) | at most 10 | 0.618 | mV | tt | 0.549 | 0.618 | met on the schematic |
| conversion_low_power | low-power mode, whole modulator on transistors (first integrator extracted once drawn) | at most 10 | 0.618 | mV | fast_hot | 0.549 | 0.618 | met on the schematic |
| startup | from a supply ramp with no initial conditions until both OTA output common modes are within 50 mV of VDD/2 and DOUT is known | at most 32 | 6 | clocks | tt | 6 | 6 | met on the schematic |
| power_fast | fast mode, VDD plus reference rails plus master bias, transistors | at most 0.5 | 0.2015 | mW | tt | 0.2015 | 0.2015 | met on the schematic |
| power_low_power | low-power mode, VDD plus reference rails plus master bias, transistors | at most 0.2 | 0.0963 | mW | tt | 0.0963 | 0.0963 | met on the schematic |
| power_fast_stretch | fast mode, as power_fast | at most 0.35 | 0.2015 | mW | tt | 0.2015 | 0.2015 | met on the schematic (stretch) |
| ota1_gain_fast | first OTA with its CMFB, fast-mode bias (extracted once drawn) | at least 50 | 61.904 | dB | fast_hot | 61.904 | 66.166 | met on the schematic |
| ota1_gain_low_power | first OTA with its CMFB, low-power bias (extracted once drawn) | at least 50 | 59.673 | dB | fast_hot | 59.673 | 62.77 | met on the schematic |
| ota2_gain_fast | second OTA with its CMFB, fast-mode bias (schematic) | at least 50 | 60.814 | dB | fast_hot | 60.814 | 65.659 | met on the schematic |
| ota2_gain_low_power | second OTA with its CMFB, low-power bias (schematic) | at least 50 | 62.467 | dB | fast_hot | 62.467 | 64.642 | met on the schematic |
| ota1_pm_differential_fast | first integrator, differential loop, fast-mode bias (extracted once drawn) | at least 60 | 85.194 | deg | fast_hot | 85.194 | 91.142 | met on the schematic |
| ota1_pm_differential_low_power | first integrator, differential loop, low-power bias (extracted once drawn) | at least 60 | 83.53 | deg | fast_hot | 83.53 | 85.289 | met on the schematic |
| ota1_pm_common_mode_fast | first integrator, common-mode loop through the CMFB, fast-mode bias (extracted once drawn) | at least 45 | 85.634 | deg | slow_cold | 85.634 | 86.293 | met on the schematic |
| ota1_pm_common_mode_low_power | first integrator, common-mode loop through the CMFB, low-power bias (extracted once drawn) | at least 45 | 84.645 | deg | slow_cold | 84.645 | 85.146 | met on the schematic |
| ota2_pm_differential_fast | second integrator, differential loop, fast-mode bias (schematic) | at least 60 | 86.354 | deg | fast_hot | 86.354 | 90.887 | met on the schematic |
| ota2_pm_differential_low_power | second integrator, differential loop, low-power bias (schematic) | at least 60 | 86.169 | deg | fast_hot | 86.169 | 87.854 | met on the schematic |
| ota2_pm_common_mode_fast | second integrator, common-mode loop through the CMFB, fast-mode bias (schematic) | at least 45 | 67 | deg | slow_cold | 67 | 69.161 | met on the schematic |
| ota2_pm_common_mode_low_power | second integrator, common-mode loop through the CMFB, low-power bias (schematic) | at least 45 | 66.152 | deg | slow_cold | 66.152 | 68.334 | met on the schematic |
| ota1_gain_mismatch_fast | first OTA, fast-mode bias, every sample (extracted once drawn) | at least 45 | 65.182 | dB | slow_cold sample 20 | 65.182 | 66.618 | met on the schematic |
| ota1_gain_mismatch_low_power | first OTA, low-power bias, every sample (extracted once drawn) | at least 45 | 61.423 | dB | slow_cold sample 20 | 61.423 | 63.819 | met on the schematic |
| comparator_offset | one StrongARM comparator, untrimmed, magnitude, every sample (schematic) | at most 40 | 10.644 | mV | slow_cold sample 9 | 0.097656 | 10.644 | met on the schematic |
| sndr_fast | model, 25 kHz band, schematic DAC levels, worst-sample comparator offsets | at least 74 | 83.25 | dB | tt | 83.25 | 84.81 | met on the schematic |
| sndr_low_power | model, 6.25 kHz band, schematic DAC levels, worst-sample comparator offsets | at least 74 | 82.72 | dB | tt | 82.72 | 84.62 | met on the schematic |
| sndr_fast_ladder_mismatch | model, 25 kHz band, worst mismatch sample's ladder taps, untrimmed | at least 74 | 78.65 | dB | fast_hot | 78.65 | 79.65 | met on the schematic (stretch) |
| sndr_low_power_ladder_mismatch | model, 6.25 kHz band, worst mismatch sample's ladder taps, untrimmed | at least 74 | 78.7 | dB | fast_hot | 78.7 | 79.67 | met on the schematic (stretch) |
| model_agreement_fast | model against transistors, windowed output at +-0.5 V DC, fast mode | at most 5 | 0.206 | mV | fast_hot | 0.137 | 0.206 | met on the schematic |
| model_agreement_low_power | model against transistors, windowed output at +-0.5 V DC, low-power mode | at most 5 | 0.206 | mV | fast_hot | 0.137 | 0.206 | met on the schematic |
| logic_bench | self-checking bench of the RTL around the quantizer model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| logic_reset | output bits unknown after reset in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| flow_violations | routing, DRC and antenna violations of the stock flow's result | at most 0 | 0 | markers | tt | 0 | 0 | met |
| flow_setup_slack_slow | worst setup slack, slow corner, 5% derate | at least 0 | 0.6018 | ns | tt | 0.6018 | 0.6018 | met |
| flow_hold_slack_slow | worst hold slack, slow corner, 5% derate | at least 0 | 0.6835 | ns | tt | 0.6835 | 0.6835 | met |
| flow_setup_slack_fast | worst setup slack, fast corner, 5% derate | at least 0 | 1.5165 | ns | tt | 1.5165 | 1.5165 | met |
| flow_hold_slack_fast | worst hold slack, fast corner, 5% derate | at least 0 | 0.2179 | ns | tt | 0.2179 | 0.2179 | met |

In the same run signoff/integrator1.toml had zero DRC errors in the kit's
KLayout deck and Magic's rules, LVS matched for all three cells, its gain
row at 61.90 dB (fast_hot) to 66.17 dB (extracted), and its layout fault
caught by LVS.

### 2.1 Integrator swing and drawn area

In the same run the v1 peaks of the twelve whole-circuit runs were 0.236 V
to 0.309 V and the v2 peaks 0.138 V to 0.162 V, inside the ±0.4 V that the
gain rows cover. signoff gives the drawn areas as 17175 um² for ota1,
12016 um² for sc_integrator1 and 32713 um² for the integrator1 assembly
(doc/integrator1_layout.png).

## 3 Pins

The top cell `agrelta` (spice/agrelta.spice) has the pins below.

| Pin          | Direction   | Description |
|--------------|-------------|-------------|
| VDD, VSS     | supply      | 1.62 V to 1.98 V |
| INP, INN     | analog in   | ±1.0 V differential full scale, common mode VDD/2 ± 0.1 V, source 1 kOhm per side or less |
| VREFP, VREFN | analog in   | DAC reference rails, VREFP − VREFN = 1.0 V, centred on VDD/2 |
| IBIAS        | analog in   | 10 uA master bias current into the pin |
| CLK          | digital in  | 3.2 MHz or 0.8 MHz, 50 % duty, phase 1 while high |
| LP           | digital in  | static, high selects low-power mode |
| RST_N        | digital in  | low resets the loop, asynchronously; its release is synchronised to the rising CLK edge, so it may rise at any time |
| DOUT0..DOUT2 | digital out | binary code k = 0 to 7 of the level fed back, updated on each rising CLK edge |

Code k stands for the differential input (2k − 7)/7 of the reference span.

## 4 Set-up and use

The project needs the sign-off command `signoff`, ngspice 45, Yosys with
read_slang, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every item that failed stands in signoff/pending, which lists
every row, cell and fault not met or not built yet.

On a fresh machine, two commands do the whole set-up.

| Command     | Does |
|-------------|------|
| `make run`  | builds the Python environment and the decoder netlist, runs the whole modulator at typical in both modes at +0.5 V and −0.5 V, and prints the converted values (value_*_mv), the errors and the power of each mode |
| `make test` | builds the same and runs the unit and logic tests |

`.ci/run` installs what it uses, rebuilds the decoder netlist and compares it
with the committed one, draws the first integrator (`make layout`), runs
`make test`, prints signoff/pending and runs `signoff run` on
signoff/integrator1.toml and signoff/agrelta.toml. `make layout-picture`
redraws doc/integrator1_layout.png, `make crossings` runs the block benches
at the crossing corners (doc/crossings.rst), `make ladder-mismatch` runs the
reference strings over 40 mismatch samples (doc/ladder_mismatch.rst), and
`make startup-stuck` runs the start-up bench on a copy with the integrators
held in reset. `make full-scale-start` starts the whole circuit at ±0.9 V in
both modes at slow_cold, from the operating point and after a reset pulse,
and prints the integrator peaks from each release, and `make solver-compare`
runs the whole-circuit solver settings against a tight reference at the
three corners (doc/cpu_time.rst). `make flow` takes the tap decoder through the stock OpenROAD
flow under build/flow and prints its violations and slacks. `make histograms`
redraws doc/integrator_histograms.png from the last `make run`, and
`make model-plots` runs the model bench at tt and redraws the model's
spectrum, SNDR-against-level and histogram plots in doc/. doc/cpu_time.rst
records the CPU time of the whole-circuit run and of CI.

## 5 Contents

The repository is laid out as below.

| Path         | Contents |
|--------------|----------|
| spice/       | one cell a file, the leaves and the parents integrator1, integrator2, quantizer and agrelta |
| rtl/         | tap_decoder.sv, from which `make netlist` writes spice/tap_decoder.spice with Yosys on kit cells, mapped for the fewest MOSFETs |
| benches/     | ngspice decks of the block benches and the start-up bench |
| agrelta/     | whole-circuit deck, modulator and start-up measurements, the behavioural model, its block runs and SNDR routine, the logic bench and flow commands |
| tools/       | Yosys netlist to kit-cell SPICE, and the Liberty copy with MOSFET counts as areas that the decoder map reads |
| flow/        | stock OpenROAD flow settings, timing constraints and the one-corner timing script of the tap decoder |
| layout/      | klayout.db script of the drawn first integrator and its picture |
| crossings/   | corners at the crossings of the specification's ranges |
| signoff/     | sign-off configuration, the project's copy of the locked limits, and the pending list |
| doc/         | datasheet, design review, design notes, CPU times, crossings, reference mismatch, the model and integrator plots and the layout picture |
| tests/       | unit tests of the measurements, the decoder bench, planted faults (faults/) and the stuck start-up case (cases/) |
