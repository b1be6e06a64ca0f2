.. ---------------------------------------------------------------------------
.. design_notes.rst
.. Design failures met, their causes and fixes
.. ---------------------------------------------------------------------------

Agrelta design notes
====================

Each note below records a design failure met while the blocks were built,
with its cause and its fix, and names the run that showed it. Every run named
here is a schematic run at tt unless the note says otherwise.

1. Summer common mode without a reset
-------------------------------------

The first summer reset U to VCMO on PH2 and shorted every bottom plate P to
N, with no plate tied to a fixed level. A bottom plate that floats while its
top plate is reset follows the top plate, so the common mode of U was never
restored and integrated every common-mode charge that reached it. In the
first whole-circuit run it walked from 0.5 V to 1.25 V in 14 clocks, while the
comparators' reference pairs stayed near 0.9 V. The signal pairs then had more
overdrive than the reference pairs and the flash read U about 1.4 times too
large. The v1 and v2 plates are now reset to VCMO, where the CMFB holds the
OTA outputs, and only the input plates are shorted P to N. The common mode of
U then has a loop gain of 1/4 a clock and settled to 0.93 V to 0.94 V, and the
input common mode still never reaches U.

2. Comparator kickback on a floating summing node
-------------------------------------------------

The plan strobes the comparators after PH1D has opened the summer's bottom
plates. U is then held only by its own parasitic capacitance, about 85 fF a
side, and the gates of seven comparators pulled its common mode down by
0.3 V when the tails turned on. STROBE now rises one delay cell after PH1
falls, once the top plates of Cs1 and Cs2 have sampled, and PH1D falls four
delay cells after PH1. The comparators decide while the summer plates are
still driven, in a window of 1.3 ns at tt (clock_gen bench,
strobe_to_ph1d_ns). The summing node reset moved from PH2 to PH2D, because
PH2 had reset U 1.4 ns after the strobe. STROBE stays high through phase 2,
so the comparators precharge in phase 1.

3. Comparator decisions lost to the time step
---------------------------------------------

With the print step of 3.125 ns as the only cap on the time step, ngspice
stepped over the strobe, and 10 of 62 comparator decisions of a 16-clock
fast-mode run were wrong by up to 73 mV. The same run with a 0.1 ns cap made
none wrong, at ten times the CPU time. The whole-circuit deck now adds two
pulse sources, connected to nothing in the circuit, whose edges put
time-step breakpoints 0.5 ns and 2 ns after each falling CLK edge. That left
1 of 47 decisions wrong, by 18 mV, at no extra CPU time. A wrong decision
inside the loop is shaped like quantization error, so it widens the
integrator swing but does not bias the converted value.

4. Comparator hysteresis from the SR latch
------------------------------------------

The first comparator drove the NAND SR latch straight from the StrongARM
outputs. A NAND input loads its node by an amount that depends on the state
of the other input, which fed the last decision back into the next one as
about 5 mV of hysteresis in the comparator bench. A kit buffer
(sky130_fd_sc_hd__buf_1) then isolated each StrongARM output from the latch.
The latch is now a NOR latch of the project's own devices behind one
inverter on each StrongARM output. The inverter's output stays low through
the precharge and the start of regeneration whatever the latch holds, so the
load does not depend on the state. A copy of the comparator deck that sets
the latch state by ``.ic`` and bisects the middle comparator at tt gave the
same offset within its 5 uV step with the latch holding a one and a zero,
as the buffered NAND latch did.

5. CMFB hold level in the loop benches
--------------------------------------

The loop benches first held the CMFB control node CMC at a fixed level
through the 1 GOhm path. A few millivolts of error in CMC moved the output
common mode by hundreds of millivolts, and at fast_hot about 64 pA of
junction leakage dropped 64 mV across the 1 GOhm. The 1 GOhm is now driven
from a bench source that keeps the output common mode minus CMC equal to
VCMO minus VBN, the balance that the refresh capacitors settle to. In the
clocked gain bench the transient sits about 5 mV from that balance, and the
source moved the tt margins by less than 0.2 degrees.

6. Low-power time step in the gain benches
------------------------------------------

With the default step limit, the low-power gain bench stopped with
"timestep too small" at a PH2 edge. A 2 ns step cap fixed it, and its result
agreed with a 0.5 ns cap within 0.01 dB.

7. DOUT registers lost to the time step at fast_hot
---------------------------------------------------

In the sign-off run of commit 6d75312 the fast-mode conversion at fast_hot
was 446 mV off, although the DAC followed codes 5 and 6 at +0.5 V as it
should. The DOUT0 and DOUT1 registers of tap_decoder held 0 with a 1 at their
D inputs at every rising CLK edge, so DOUT read 4. A 16-clock rerun with a
0.5 ns step cap captured every code, so the failure was numerical, as in
note 3. Two more bench-only pulse sources now put breakpoints 0.3 ns and
1.6 ns after each rising CLK edge, and a 16-clock fast_hot run with them
read DOUT equal to the register inputs in all 12 clocks checked.
The whole-circuit run at fast_hot (``signoff sim signoff/agrelta.toml
modulator --corner fast_hot``) then gave errors of 0.343 mV in fast mode and
0.412 mV in low-power mode.

8. Flash threshold scale widened by kickback
--------------------------------------------

The quantizer bench on the clock_gen phases (``signoff sim
signoff/agrelta.toml quantizer``) put the trip points at 1.22 times the
nominal tap differences at tt and 1.35 to 1.47 times at slow_cold, against
the 3 % that the swing budget allows, while the summer gain was within 1.9 %
of 1/4. A rerun with a finer time step agreed within 3.4 mV, so the effect is
in the circuit. At the strobe the kickback of the seven comparators lowers
U's differential by about 16 % at X = 0.95 V while the tap differences drop
by about 5 %, and the two recover differently. The converted value does not
depend on the threshold scale, but the integrator swing does: v2 reached
0.43 V to 0.47 V at slow_cold in the sign-off run of commit 6d75312. The
comparator bench sees only one comparator with ideal input capacitance and
cannot show this. Notes 14 and 16 give the fix.

9. Start-up bench time-out in the full sign-off run
---------------------------------------------------

The start-up bench ran to a pass at every corner in the sign-off run of
commit 6d75312, but in the run of commit 60dd224, with two more breakpoint
sources, its three runs had not finished after the default 30 minutes while
they shared the 8 cores with the twelve whole-circuit runs. The bench now
has a 60-minute time-out, as the modulator bench has.

10. Start-up bench blind to a dead loop
---------------------------------------

The first start-up bench ran fast mode only, ramped RST_N with VDD and
judged each clock by the output common modes and clean DOUT levels. At its
+0.25 V input a loop with both integrators stuck gives a steady code 4 with
both common modes at VDD/2, so it passed. The bench now runs each mode as
its own ngspice process (agrelta/startup.py), holds RST_N low through the
supply ramp and two clocks after it, and judges each clock by three
conditions that must all hold from the settling clock on: both common modes
within 50 mV of VDD/2, the mean DAC level of DOUT over that clock and the
next 15 within 50 mV of the input, and a change of v1 by more than 5 mV
within that clock and the next 7. A dead loop is about 107 mV off in the
mean and never moves v1. Each record after the ramp and after the reset
pulse is 48 clocks, which judges clocks 0 to 32, so a loop that has not
settled by clock 32 is counted as 33 and fails the row.

11. First OTA noise from the folding sinks
------------------------------------------

The ota1_noise bench gave 62.4 uV rms (fast) and 61.1 uV rms (low power) at
tt for the first OTA, 96 % of it flicker noise of the four 2/1 um folding
sinks a side, against a budget of 17 uV rms. The sinks are now four
nfet_01v8_lvt units of 4/9 um a side. With the sinks long, the PMOS loads
gave 7.5 uV a side, 46 % of the rest, so each load unit became a stack of two
4/1 um devices on the same VBP line, a quarter of their flicker noise power.
The bench then gave 10.6 to 12.9 uV rms at every corner in both modes
(schematic, ``signoff sim signoff/agrelta.toml ota1_noise --corner C
--samples 0``).

12. Long sinks and the cascode bias
-----------------------------------

With 3/9 um sinks the folding node sat at 0.26 V against a saturation
voltage of 0.27 V, and cascode noise rose. VCN was raised by lengthening the
triode device of the bias self-cascode. At L = 10 um the folding node rose
to 0.56 V at fast_hot while the input pair's source sat at 0.63 V, so the
pair entered triode and the fast-mode noise reached 26 uV. The triode device
is now 1/6 um, which raises VCN by about 0.1 V rather than the 0.25 V first
estimated, and 4 um wide sink units lower their saturation voltage. The
second OTA shares VCN, and its fast-mode gain at fast_hot fell from 62.1 dB
to 58.5 dB, still above the specification's 50 dB.

13. CMFB reference for the long sinks
-------------------------------------

The SC-CMFB refreshes its capacitors to VCMO - VBN, which put the sink gates
where the old short sinks carried their current. With the long lvt sinks the
output common mode moved 0.13 V to 0.29 V off VCMO at the corners. The
refresh reference is now the gate of a diode-connected sink unit carrying
4 uA from the bias lines (cell cmfb_reference), and the output common mode
is within 1.7 mV to 8.6 mV of VCMO at every corner. Scaling the sense
capacitors to the 1.6 pF of sink gates on CMC lowered the differential
crossing at tt from 14.7 MHz to 9.1 MHz, past the 16 ns settling budget, so
the sense capacitors stay near 134 fF and the refresh capacitors were raised
to 250 fF instead.

``make startup-stuck`` applies tests/cases/startup_stuck_integrators.patch
to a copy, which ties the reset driver's input low so that both integrators
stay in reset while the decoder runs. At tt on the schematic of commit 50fc69c
(before the first OTA's noise change, trtol 7) the bench printed 33
clocks for both modes, from the ramp and from the reset pulse, so the stuck
loop fails the start-up row, while the same bench on the working circuit
printed 8 clocks (fast) and 7 clocks (low power) from the ramp and 0 after
the reset pulse.

14. Preamplifier pairing
------------------------

A differential-difference preamplifier with one pair on U and one on the
taps sits 214 mV off balance at the outer thresholds, where these
weak-inversion pairs are fully switched, so its threshold scale would rest
on the pairs' linear range. Each preamplifier tail now carries one U input
against the matching reference input (INP with REFP, INN with REFN), so
both pairs are balanced at every trip point and the systematic trip error of
the preamplifier alone fell below 0.1 uV. The preamplifier is continuous
time, eight devices and 2 uA in fast mode, with no clocked node.

15. Preamplifier loads too slow to settle
-----------------------------------------

Diode loads of 2/8 um matched well (3.6 mV sigma in the preamplifier alone),
but the outputs were still 28 mV to 37 mV of U from their final level at the
end of phase 1 in fast mode. Loads of 1/4 um with cross-coupled devices of
half their W/L settle to 0.36 mV, at 4.6 mV sigma in the preamplifier alone
and 2.5 mV in the whole comparator. The worst of 40 samples at slow_cold is
10.64 mV (``signoff sim signoff/agrelta.toml comparator --corner
slow_cold``, schematic).

16. Summer gain loaded by the preamplifier gates
------------------------------------------------

With the kickback gone, the seven preamplifier gates still hold the summer
gain at 0.217 to 0.221, 12 % to 13 % below 1/4, which put the trip points at
1.135 to 1.147 times nominal on the ladder taps. The comparators now take
their references from a separate string (cell threshold_string) whose step
is 0.875 of the ladder's, and the ladder keeps only the DAC taps. The
quantizer bench then gave a worst scale error of 0.43 %, 1.87 % and 1.39 %
at tt, slow_cold and fast_hot (schematic). The summer's gain no longer lies
within 3 % of 1/4, and only the trip points at the input are held.

17. DAC levels on the rails
---------------------------

The dac_levels bench put codes 3 and 4 within 0.07 mV to 0.09 mV of their
taps at tt, slow_cold and fast_hot, against 0.6 mV and 2.4 mV before the
preamplifiers. Codes 0 and 7, on the reference rails, sit 0.3 mV to 0.7 mV
short of the rail difference, which bends the levels by 0.21 mV to 0.28 mV
against an aim of 0.1 mV. Codes 1 to 6 lie within 0.16 mV. In this bench
the quantizer input equals the DAC level, so Cs1 takes no net step and
settling does not explain it. The cause has not been found, and the bend is
recorded in signoff/pending.

18. Select timing on the real clock loads
-----------------------------------------

With STROBE and the phases loaded by the real quantizer, integrators and
DAC switches, the clock_gen bench gives 4.35 ns from STROBE to PH2D at
slow_cold, while the comparator takes 2.5 ns to 4.1 ns at 1 mV there and
the decoder 0.78 ns. The time from strobe to a settled select is then about
4.9 ns, past the 60 % of the strobe-to-PH2D gap that the timing rule allows
(select_margin 0.64 at slow_cold and 0.67 at fast_hot). A late select closes
a wrong DAC switch for a few nanoseconds early in phase 2, which the
integrator recovers within the phase, but the rule is unmet and recorded in
signoff/pending. The precharge still leads the PH2 fall by only 0.04 ns to
0.14 ns, so its effect on the DAC charge is measured directly by dac_levels.

19. First integrator layout
---------------------------

The first cut of layout/integrator1.py met these failures, each mended in
the script. Cut centres from centring arithmetic fell on a 2.5 nm grid
(licon and via rules), so every cut is snapped to 5 nm. Dummy MIM bottom
plates widened for their via came 1.1 um from a neighbouring capacitor
(Magic capm.11), so the units are 2.0 um apart. Short tap stubs at the row
ends left devices more than 15 um from a tap (Magic LU.2 and LU.3), so every
row has a full-length tap rail. CMFB tracks crossed the amplifier's wires at
the same height and shorted VDD to VSS in LVS, so the CMFB sits above the
amplifier's top wire. Adjacent summing-node tracks gave 49 fF between SUMP
and SUMN, and each summing node now runs on an outer track beside its own
top plate, which gives 17.7 fF. Each summing node carries about 115 fF of
wiring in the extraction, against the 10 fF that the schematic estimated.

20. Planted fault hidden by the drawn cell
------------------------------------------

The first circuit fault of signoff/agrelta.toml wired the first OTA's NMOS
cascode gates to VREF in spice/ota1.spice. It was checked on the gain bench
before ota1 was drawn, and it dropped the gain below 0 dB. Once ota1 had
its layout key, the gain bench simulated the extracted layout, the patched
schematic reached no bench, and the clean-clone CI run of commit a5d25ab
reported that no item went from pass to fail. The fault is now a slip in the
bias cell (the VCN self-cascode diode drawn to VSS), which the gain bench
simulates from its schematic, and it gave -6.4 dB, -5.9 dB and -9.1 dB in
fast mode at tt, slow_cold and fast_hot on a patched copy with the drawn
layouts.

21. Paused transients read as failures
--------------------------------------

The first model bench at tt stopped on the quantizer deck, because that deck
pauses its transient with ``stop when`` and ngspice then prints "simulation
interrupted", which the whole-circuit error pattern counts as a failure. The
block runs of agrelta/blocks.py now fail only on error lines, failed time
steps and missing models or cells.

22. Model clipped inside the gain walk
--------------------------------------

The first full model run at tt gave 71.0 dB in low-power mode for the worst
of 40 comparator samples, 12 dB below the nominal loop. The first
integrator clipped at the widest middle point of the gain readings, 0.35 V,
not at the 0.4 V that the walk reaches, and the worst sample's larger
quantization error drove v1 to that clip. Without the clip the same sample
gave 83.7 dB. The integrator now clips at the walk's extent of 0.4 V, which
is still short of the OTA's own swing because no bench walks further.

23. Settling read against a leaking hold
----------------------------------------

The first settling deck took the settled output at the end of the next hold
clock. Every error came out positive, 80 uV to 370 uV whatever the sign of
the step, because the first integrator leaks about 540 ppm of v1 a clock
through its finite gain and moves about -45 uV a clock by charge injection.
The deck now reads v1 at the same phase-1 instant in three hold clocks and
extrapolates back, which leaves errors of 2 uV or less. An ``option
reltol`` set before ``reset`` is dropped by ngspice (settling runs with
1e-5 and 1e-6 there gave the same time points and values), so the settling
deck sets it after its last reset. The gain decks also set it before their
reset and so run at the default tolerance. A copy of the ota1_gain deck
with the option after its reset gave 65.91 dB and 63.97 dB at tt (extracted
ota1) against 65.88 dB and 63.97 dB, at twice the CPU time, so the gain
decks were left as they are. The other corners were not compared.

24. Stock flow of the tap decoder
---------------------------------

Port buffering in the stock flow put delay cells on the decoder's ports,
which took 0.9 ns of the 2 ns select budget at the slow corner, so the flow
is given buf_2 as its port buffer. A zero input delay on RST_N gave a
removal slack of -0.66 ns, and RST_N is declared a false path because it is
released with no relation to CLK and DOUT reloads at every rising edge. In
the logic bench, T changed in the same time step as the rising CLK edge and
the gate netlist captured the previous count, so T now settles before the
edge, and the quantizer sweep is offset by half a millivolt so that it never
lands on the 0 V threshold.

25. Quantizer sample run time
-----------------------------

The first quantizer sample deck took 36 s to 41 s of CPU a sample with a
0.05 ns step cap over 20 ns a decision. A 0.1 ns cap over 9 ns gave the same
trip points at slow_cold and at most one 49 uV bisection step apart at tt,
while 0.2 ns moved the low-power trip points by 0.5 mV. Skipping the plain
Newton attempt of each operating point (``.options noopiter``) saved 12 %
more, which brings a sample to about 15 s.

26. Agreement figures read as missing a unit prefix
---------------------------------------------------

The first modulator bench with the model at tt printed agreement_fast_mv =
0.069 and agreement_low_power_mv = 0.137, and signoff left both rows
unmeasured because a value that far below a 5 mV limit looked like a
missing unit prefix. Both figures are in millivolts, so the bench lists them
in as_printed beside the conversion errors.

27. Tie cell in the decoder netlist
-----------------------------------

The first netlist of the decoder with the reset synchroniser stopped in
tools/yosys_to_spice.py, because the synchroniser's first D input is a
constant one and Yosys's hilomap gave it a conb_1 cell whose LO pin was left
unconnected. The conb_1 SPICE model holds two resistors and no MOSFET, so
hilomap was dropped from mk/logic.mk and constants are written as the VDD
and VSS nets.

28. Select slack of the flow's speed mapping
--------------------------------------------

With DOUT taken from the select index, the stock flow's speed script shared
select gates with the DOUT encoder and put T7 to SEL2 through a nor4b cell.
The slow-corner setup slack fell from 0.2745 ns to 0.0700 ns (``python3 -m
agrelta.flow``), still met but close to zero. The flow now maps for area
(ABC_AREA = 1), as mk/logic.mk does for the transistor netlist, and the same
run gave 0.5633 ns.

29. Select margin with the new decoder and latch
------------------------------------------------

The decoder mapped for the fewest MOSFETs settles its selects in 0.526 ns
at slow_cold in the clock_gen bench, against 0.781 ns before, and in
0.315 ns at tt and 0.287 ns at fast_hot. The NOR latch cut the comparator
bench's delay at 1 mV from 2.97 ns to 2.57 ns at slow_cold, and the slowest
of the 40 samples there from 4.08 ns to 3.52 ns. The bench's select_margin,
which counts a fixed 2 ns for the comparator, is now 0.59 at slow_cold and
0.68 at fast_hot, where the strobe-to-PH2D gap is only 3.37 ns. With each
corner's own comparator delay the margin is 0.72 at slow_cold, 0.21 at tt
and 0.23 at fast_hot, and 0.94 for the slowest sample at slow_cold. The
select therefore settles before PH2D in every case run, but the 60 % rule
is still unmet at slow_cold, because the comparator's decision takes most
of the gap there. PH2D has not been moved, and the row stays in
signoff/pending.

30. Reset clamps against an unset CMFB
--------------------------------------

The first deterministic reset tied each OTA's outputs to VCMO and its
inputs to VCMI, with the shorts between the sides. At the operating point
of the whole circuit the CMFB sense capacitors are open and the sink gates
sat near 0.9 V, so the sinks pulled the outputs down through the clamps and
dragged VCMO to 0.081 V and VCMI to 0.041 V, which refgen's divider cannot
hold. In ``signoff sim signoff/agrelta.toml full_scale_start --corner tt``
(commit 3036ecd, extracted first integrator) the loop left reset with both
output common modes near 0.1 V. Its first decisions were mid-scale, and
v2 reached 1.67 V at +0.9 V in fast mode, while the same run recovered
within 0.17 V after the later reset pulse from a running loop. The CMFB
control of each OTA (CMX of ota1, CMC of ota2) is now also held at its
balance level in reset (VREF and VBN), where the sense capacitors settle
with the outputs at VCMO. The operating point then has VCMO at 0.924 V and
the OTA outputs at 0.925 V, and the same bench on the schematic (commit
a3198fe) gave peaks of 0.162 V (v1) and 0.151 V (v2) with the first 28
codes equal after both releases in every run.

31. Clock generator pMOS leakage
--------------------------------

The first clock generator of the project's own transistors drew every short
pMOS as pfet_01v8 at 0.15 um. A deck of the cell alone, with CLK held low
for 300 ns, drew 7.0 uA at fast_hot against 7 nA at tt, all of it leakage
of those pMOS. The same deck drew 0.18 uA with the short pMOS at 0.18 um
and 0.04 uA at 0.25 um. The cell now draws them at 0.18 um.

32. Non-overlap gap across corners
----------------------------------

The first gap delay passed each delayed true phase (PH1D, PH2D) through two
0.42 / 4 um lvt inverters and a short one. In a deck of the cell with its
phase loads lumped into capacitors of 90 fF to 200 fF, the gap was 9.7 ns at
slow_cold and 6.3 ns at fast_hot, so holding 6 ns at fast_hot cost 3.4 ns
of phase 2 at slow_cold. The same chain started from the complements
(PH1DB, PH2DB) spreads 1.24 times, because the rising complement meets a
sharp nMOS pull-down first, while standard devices in place of the lvt ones
spread 1.43 times. The chains now start from the complements at 4.8 um, and
the clock_gen bench gives gaps of 6.37 ns (tt), 7.52 ns (slow_cold) and
6.29 ns (fast_hot).

33. Strobe past the quantizer bench window
------------------------------------------

A cut that gated both phases through four input inverters put STROBE
3.2 ns after the start of the falling CLK edge at slow_cold in the lumped
deck. The quantizer bench stops on a strobe more than 3 ns after the edge,
to keep the decision inside its time-step breakpoints. Phase 1 is now gated
by CLK itself and phase 2 and STROBE by one inverter, and the phase 1 gate
is 2 / 2 um. The clock_gen bench at slow_cold then puts STROBE 2.63 ns
after the edge start (2.41 ns with the kit-cell generator), still 1.25 ns
after PH1.

34. Complements behind their phases
-----------------------------------

With the first driver sizes the clock_gen bench at tt gave a complement_lag
of -0.012 ns (PH1DB rising 12 ps before PH1D fell), against -0.031 ns for
the kit-cell generator, and the lumped deck had PH1DB 115 ps behind PH1D at
slow_cold. PH1DB carries about 2.5 times the load of PH1D, the pMOS gates of
the bottom-plate switches and the gap chain among it. The complement pMOS
were widened, the gates that feed the drivers were enlarged and the PH1D
driver was cut to 1.5 / 3 um. The bench now gives -0.075 ns (tt),
-0.085 ns (slow_cold) and -0.061 ns (fast_hot).

35. DAC levels and the falling PH2 edge
---------------------------------------

With the first own-transistor drivers (PH2 at 2 / 5 um) the dac_levels
bench at tt put codes 0 and 7 about 0.15 mV further from the rails than the
kit-cell generator did (worst error 558 uV against 416 uV, bend 237 uV
against 178 uV), with codes 1 to 6 within 30 uV of their old readings. The
level is read where PH2 crosses mid-supply. There the top-plate switch is
turning off and DACP - DACN moves by about 1 mV in 50 ps, while the
bench's time steps through that edge are up to 0.1 ns apart. Copies of the
deck with time-step breakpoints every 25 ps through the edge gave 381 uV
for the kit-cell generator and 528 uV for that cut. A 4 / 8 um PH2 driver
together with a gate that lets PH2 fall 0.1 ns later after STROBE gave
411 uV in those copies, a PH2B driver that leads PH2 by less gave 368 uV,
and one that lags PH2 gave 484 uV, so the reading follows the falling PH2
edge and the lead of PH2B. The cell now has PH2 at 4 / 8 um, PH2B at
3 / 9 um and a 0.6 um pull-up in the phase 2 gate, and the bench as it
stands gives 421 uV and a bend of 173 uV. The copies with dense
breakpoints gave 471 uV and 185 uV for the same cell, so the rail codes of
this bench carry an uncertainty near 0.1 mV from the read instant alone.

36. First decision after a one-step release
-------------------------------------------

With every reset line released on the same edge, the common-mode reset of
note 30 still left each CMFB preset at VREF or VBN, the level that balances
only a nominal OTA. The refgen divider cannot absorb the imbalance current,
so during reset the OTA outputs held VCMO 25 mV to 100 mV off VDD/2 over
the corners (1.092 V against 0.99 V at fast_hot), and after the release the
output common mode rose to 1.12 V before the CMFB brought it back over three
clocks. The summer carried it to U, whose common mode then stood 0.1 V
above that of the threshold taps. The preamplifier pairs were switched
towards U, and at the first strobe at fast_hot in low-power mode comparator
6 saw 6.7 mV at its preamplifier output for U 10 mV below its threshold.
That decision was marginal, so it followed the solver. In the first solver
comparison (commit 65d1f44, ``make solver-compare``) the tight reference
decided code 5, and every cheaper setting decided code 6, so the codes split
at the first clock and the v1 peak reached 0.43 V. A 7-clock copy of the
deck gave code 6 with the present setting as well. The reset is now
released in two steps. The tap decoder releases the common-mode reset
(RST) two rising edges after RST_N and the loop hold (HOLD) two edges
later, so the CMFB settles the output common mode while the integrators
are still shorted and the latches held. ``make full-scale-start`` at
fast_hot (commit cb0147d, extracted first integrator) then gave the same 26
codes after the start from the operating point and after the reset pulse in
all four runs, with peaks of 0.165 V (v1) and 0.184 V (v2).

37. Gain chords short of the ends of the swing
----------------------------------------------

The ota1_gain walk read the gain as the chord of each 0.1 V step from -0.4 V
to +0.4 V, so its outermost readings were the slopes near +-0.35 V. At ff,
1.62 V and 125 C (ff_hot_low of the crossing configuration) it gave 50.99 dB
in fast mode for the extracted first OTA, while a DC walk of the same
netlist in 5 mV steps gave 49.4 dB at +-0.4 V. That DC walk is a design deck
kept outside the project. It holds the OTA with its bias and cmfb_reference
cells, VCMO and VCMI at VDD/2 and VDD/4, closes the loop to each output
level through a behavioural source, and sets CMC to the output common mode
less VCMO plus VREF, the balance of the switched-capacitor CMFB. The walk
now ends in a 20 mV step at each end, both taken outwards, because the
integrator leaks towards zero between readings and so lengthens an inward
step. The first cut reached -0.38 V in two clocks of -0.19 V. Its reading
there was still moving at the OTA input, by 15 uV over the next four hold
clocks, and put the negative end 1.9 dB below the positive one on the
schematic. Four clocks of -95 mV followed by two hold clocks bring both ends
within 0.4 dB of the DC walk. The bench then gave 49.64 dB at ff_hot_low
with the extracted first OTA (``signoff sim crossings/crossings.toml
ota1_gain --corner ff_hot_low``, commit ae30298), so the locked row
ota1_gain_fast missed there.

In the CI run of commit 1cedf58 three of the 40 mismatch samples at
slow_cold then read -100 dB in fast mode, the mark of a chord of the wrong
sign. The integrator stores no offset, so a stage with 1.5 mV to 5 mV of
input offset drifted by that much a clock. The -20 mV step at the negative
end shrank to a few mV, lost in the settling residue, and those walks spanned
-0.33 V to +0.57 V rather than +-0.4 V. The earlier walk had drifted in the
same way, unseen because its 0.1 V steps all ran one way. The deck now runs
six clocks with nothing sampled, takes each stage's drift over clocks 3 to 5
and offsets that stage's input by the opposite. Copies of the CI run's decks
for samples 1, 2, 18 and 24 then gave 65.99 dB to 66.28 dB in fast mode, and
the 5 mV sample walked from -0.391 V to +0.407 V (commit 97c172b).

38. Folding node against the input pairs at low supply
------------------------------------------------------

At ff_hot_low the first OTA's folding node sat at 0.39 V. The sinks need
0.30 V and the input pairs, whose sources sit at 0.52 V at VCMI, need the
node below 0.43 V, so the pairs were 31 mV from triode. Their eight fingers
a side then loaded the folding node with 26 uS against 1.9 uS of the sinks,
and the NMOS cascodes gave little gain. At Vod = +0.4 V the low output's
NMOS cascode added 0.48 uS to the output conductance and the high output's
PMOS cascode, at its VDSAT, added 0.05 uS (schematic operating point), so
the NMOS side lost most of the gain. A VCP 0.13 V lower cost 0.8 dB on the
schematic. VCN 53 mV lower took the DC walk of the extracted OTA at +-0.4 V
from 49.43 dB to 54.18 dB, and a VCP 81 mV higher on top of that added 0.5
dB for 60 mV less headroom of the PMOS loads at every corner, so it was left
out. The triode device of the VCN self-cascode is now 1/5 um, which puts the
folding node at 0.35 V at ff_hot_low. In ``signoff sim
crossings/crossings.toml BENCH --samples 0`` at the nine corners (commit
ae30298 before, 0c44e1e after) ota1_gain (extracted) then gave 54.46 dB in
fast mode there, the lowest of the nine corners, and ota2_gain (schematic),
whose folding node follows the same VCN, rose from 47.35 dB to 52.67 dB. The
low-power readings fell by 1.3 dB to 2.0 dB (lowest 57.60 dB at ff_hot_low),
because the low-power folding node falls with VCN and leaves the sinks 13 mV
to 34 mV above VDSAT at tt, slow_cold, fast_hot and ff_hot_low.

The gain benches hold the OTA input common mode at VCMI and VCMI + 0.1 V. An
input common mode of VDD/2 + 0.1 V puts the first OTA's input common mode at
VCMI - 0.1 V, where the pairs' sources fall to 0.42 V at ff_hot_low. There
the DC walk gives 46.5 dB on the schematic (38.4 dB before the change) and
45.3 dB extracted at +-0.4 V in fast mode, which is listed in
signoff/pending. The pairs' drain limit then lies only 23 mV above the
sinks' VDSAT, so no setting of VCN alone holds both.
