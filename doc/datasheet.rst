ascent-bridge datasheet
=======================

ascent-bridge is the isolated PWM channel of a GaN gate-driver chip on IHP
SG13G2. A TX die keys a 2 GHz carrier on while its PWM input is high, the
carrier crosses the molding compound between planar coils, and an RX die
detects it and restores the PWM edges at its output. The analog blocks are
made of the transistors, poly resistors and MIM capacitors of the kit.

Design
------

::

   pwm ─► tx_drive ×3 ─► stage 3 (PMOS)        ─ coil 3 ┐
          tx_timing      stage 2 (NMOS, iso)   ─ coil 2 ├─ k = 0.008 ─► RX coil ─ C_rx ─► rectifier ─► comparator ─► out
          tx_start ×3    stage 1 (NMOS)        ─ coil 1 ┘  (molding)                          ▲             ▲
          tx_bias, ballast, Cs between neighbours                                          rx_bias (beta-multiplier)

The transmitter is three class-D oscillators stacked between ``vtx`` and
``gtx``, so the three stages share one supply current. Stage 1 is an NMOS pair
from node B to ``gtx``, stage 2 an NMOS pair in an isolated p-well from node A
to node B, and stage 3 a PMOS pair from the ballasted supply to node A. Each
pair is cross-coupled through capacitors (C_B), its gates are biased through
R_B from a hold node, and its drains drive a centre-tapped coil. A capacitor
Cs between neighbouring stages' drains locks the three oscillators in
frequency and phase. While PWM is low, clamps hold the gates at their sources
and a resistive divider holds nodes A and B at 2/3 and 1/3 of the stack. A
start circuit (``tx_timing``, ``tx_start`` and ``tx_start_m``) brings the
gates to their bias and kicks all three tanks at each rising edge, so that the
carrier starts within a few nanoseconds.

The coils sit in the package, outside both dies. Each TX coil is 5 nH end to
end with a Q of 4 at 2 GHz and couples to the single RX coil with k of 0.008,
so the three coil voltages add in the RX coil. In simulation they are ideal
L, K and R elements (``spice/coupler.spice``), because the kit has no inductor
model for ngspice.

The RX coil is resonated at the carrier by C_rx. The rectifier is a signal
pair, whose gates are AC-coupled to the coil ends, and a replica pair on the
same tail, whose gates sit about 8.5 mV above and below the same bias.
Both pairs run in weak inversion, so the replica split sets a threshold that
is a carrier amplitude at every temperature, placed between the 10 mV and
40 mV responses. A carrier above it makes the signal pair draw more than the
replica, and the hysteretic comparator then drives ``out`` high. A
beta-multiplier with its own start-up circuit biases both blocks. The
rectifier and the comparator form the drawn core, ``rx_core``.

Pins and supplies
-----------------

The IP has two dies. The coil terminals connect each die to its coils in the
package. You must keep ``gtx`` and ``grx`` apart, because they are the two
sides of the isolation barrier.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Domain
     - Description
   * - ``pwm``
     - input
     - TX
     - PWM input, CMOS levels between ``gtx`` and ``vtx``. The carrier runs
       while it is high.
   * - ``vtx``
     - supply
     - TX
     - Stack, bias and logic supply of the TX die
   * - ``gtx``
     - ground
     - TX
     - TX ground
   * - ``t1p``, ``t1n``
     - analog
     - TX
     - Stage 1 drains, to the ends of coil 1
   * - ``t1c``
     - analog
     - TX
     - Centre tap of coil 1, node B of the stack
   * - ``t2p``, ``t2n``
     - analog
     - TX
     - Stage 2 drains, to the ends of coil 2
   * - ``t2c``
     - analog
     - TX
     - Centre tap of coil 2, node A of the stack
   * - ``t3p``, ``t3n``
     - analog
     - TX
     - Stage 3 drains, to the ends of coil 3
   * - ``t3c``
     - analog
     - TX
     - Centre tap of coil 3, joined to ``t2c`` on the die
   * - ``rp``, ``rn``
     - analog
     - RX
     - Ends of the RX coil, with C_rx across them and the rectifier input
       between them
   * - ``rc``
     - analog
     - RX
     - Centre tap of the RX coil, strapped to ``grx`` on the die
   * - ``vdd``
     - supply
     - RX
     - RX supply
   * - ``grx``
     - ground
     - RX
     - RX ground
   * - ``out``
     - output
     - RX
     - Recovered PWM, CMOS levels between ``grx`` and ``vdd``. It is high
       while a carrier is present.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - RX supply ``vdd``
     - 1.08
     - 1.20
     - 1.32
     - V
   * - TX supply ``vtx``
     - 1.08
     - 1.14
     - 1.20
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - PWM frequency
     -
     - 0.5
     -
     - MHz

The figures below were simulated with ``pwm`` driven by a kit buffer
(``sg13g2_buf_1``) from a supply at ``vtx``, both supplies fed through
0.5 ohm, and ``out`` loaded by a kit inverter and 50 fF. The benches tie
``gtx`` and ``grx`` to one node, so no figure here covers a voltage between
the two grounds.

Electrical characteristics
--------------------------

Each figure is the least, typical and greatest value over the five corners
below. The typical value is the tt corner.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - ``vdd`` / ``vtx`` (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 / 1.14
     - 27
     - typical
   * - ss_cold, ss_hot
     - ss
     - 1.08 / 1.08
     - -40, 125
     - wcs
   * - ff_cold, ff_hot
     - ff
     - 1.32 / 1.20
     - -40, 125
     - bcs

The TX, the coupler and ``rx_bias`` are simulated from their schematics with
estimated wire loads, and the RX core from its drawn layout with extracted
capacitance. The source column says which applies. The runs below simulated
the design of commit 46662ff, whose circuits later commits leave unchanged.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 30 8 8 8 8 12 14 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - Decode errors at 30, 50 and 80% duty
     - 0
     - 0
     - 0
     -
     - 0
     - TX schematic, RX extracted
     - ``link``
   * - Edge delay, rising
     - 7.4
     - 10.5
     - 18.2
     - ns
     - 40
     - TX schematic, RX extracted
     - ``link``
   * - Edge delay, falling
     - 17.5
     - 19.4
     - 21.6
     - ns
     - 40
     - TX schematic, RX extracted
     - ``link``
   * - Duty error at 30% duty
     - -0.04
     - 0.44
     - 0.70
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link``
   * - Duty error at 50% duty
     - -0.03
     - 0.44
     - 0.69
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link``
   * - Duty error at 80% duty
     - -0.03
     - 0.44
     - 0.71
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link``
   * - Power, TX and RX, 50% duty
     -
     - 5.73
     -
     - mW
     - 14 (tt)
     - TX schematic, RX extracted
     - ``link``
   * - Carrier at the loaded rectifier input, peak
     - 49.3
     - 61.8
     - 70.1
     - mV
     - 40 min
     - TX schematic
     - ``carrier``
   * - Carrier frequency
     - 1.946
     - 1.985
     - 2.047
     - GHz
     - 1.8 to 2.2
     - TX schematic
     - ``carrier``
   * - Peak drain-source voltage of any TX device, junctions and capacitors
       included
     - 1.130
     - 1.205
     - 1.264
     - V
     - 1.32
     - TX schematic
     - ``carrier``
   * - Oscillator drain peak from its source, start included
     - 0.672
     - 0.739
     - 0.876
     - V
     -
     - TX schematic
     - ``carrier_wave``
   * - Carrier start, PWM edge to half amplitude
     - 1.92
     - 2.80
     - 7.47
     - ns
     -
     - TX schematic
     - ``carrier``
   * - Carrier stop, PWM edge to last peak above 10%
     - 1.91
     - 2.40
     - 2.85
     - ns
     -
     - TX schematic
     - ``carrier``
   * - Receiver delay, rising, from half carrier amplitude
     - 9.09
     - 11.15
     - 14.07
     - ns
     -
     - RX extracted
     - ``core``
   * - Receiver delay, falling, from half carrier amplitude
     - 8.89
     - 11.14
     - 14.60
     - ns
     -
     - RX extracted
     - ``core``
   * - Margin at 40 mV carrier, no mismatch
     - 3.34
     - 5.94
     - 9.97
     - mV
     - above 0
     - RX extracted
     - ``core``
   * - Margin at 10 mV carrier, no mismatch
     - 4.05
     - 7.47
     - 11.62
     - mV
     - above 0
     - RX extracted
     - ``core``
   * - RX bias settling, worst of a supply ramp, the zero-current state and
       a brown-out
     - 0.092
     - 0.100
     - 0.113
     - us
     - 10
     - bias schematic, RX extracted
     - ``startup``
   * - RX bias loop gain, largest
     - -9.28
     - -9.12
     - -8.89
     - dB
     - -3
     - bias schematic, RX extracted
     - ``bias_loop``

The specification sets the power limit at tt only. The five-corner ``link`` run behind the
delay plot read 4.64 mW at ss_cold and 7.42 mW at ff_hot.

The stretch goal of 20 ns on each edge is met on the rising edge at all five
corners and on the falling edge at all but ff_cold (21.6 ns). The ``link``
bench takes about six steps a carrier period, which under-resolves the
carrier at the cold corners (43.9 mV at ss_cold against 56.1 mV at a 25 ps
step), so its delays there are off by up to 1.9 ns. The one-period delays of
the model figures below come from a 50 ps step and are the better figures at
those corners. The carrier start was rerun with ``make carrier-start`` on
commit 520f34c, whose TX is the one above. It read 2.79 ns at tt and 4.22 ns
at ss_hot with a 10 ps step, and 3.15 ns and 4.68 ns at the link's
integration settings.

The receiver is untrimmed. Over 40 fixed-seed mismatch samples at ss_cold
(``vdd`` at 1.08 V, -40 C) all 40 mV bursts are decoded and no 10 mV burst
makes ``out`` toggle.

.. list-table:: Mismatch at ss_cold, 40 samples, RX extracted (run ``rx_mismatch``)
   :header-rows: 1

   * - Margin
     - Mean
     - Sigma
     - Least
     - Unit
   * - 40 mV carrier decoded
     - 8.84
     - 2.90
     - 1.83 (sample 3)
     - mV
   * - 10 mV carrier rejected
     - 10.13
     - 2.96
     - 5.15 (sample 14)
     - mV

The drawn RX core measures 451.8 um by 201.5 um. It passed the kit's KLayout
DRC with no error and matched its schematic in netgen in
``signoff run signoff/rx_core.toml --only drc,lvs,pex`` on commit 46662ff.

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Command
   * - ``link``
     - ``signoff sim signoff/ascent_bridge.toml link --corner tt``, and
       ``--corner ss_cold,ss_hot,ff_cold,ff_hot -j 5``
   * - ``carrier``
     - ``signoff sim signoff/ascent_bridge.toml carrier --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4``
   * - ``startup``, ``bias_loop``
     - ``signoff sim signoff/ascent_bridge.toml startup bias_loop --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``
   * - ``core``
     - ``signoff sim signoff/rx_core.toml core --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``
   * - ``rx_mismatch``
     - ``signoff sim signoff/ascent_bridge.toml rx_mismatch --corner ss_cold
       --samples 40 -j 3``
   * - ``model_final``
     - ``signoff sim signoff/ascent_bridge.toml model --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/signoff/model_final``
       on commit 64ee65f
   * - ``carrier_wave``
     - ``signoff sim records/plots.toml carrier_wave --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/signoff/sheet_wave``

Model figures
~~~~~~~~~~~~~

The figures below come from the real-number model in ``model/``, whose
parameters the ``model`` bench fits at each corner from block simulations.
The parameters are from the run ``build/signoff/model_final`` (commit
64ee65f), and the records from ``make model-records
MODEL_RUN=build/signoff/model_final`` (``doc/model_records_CORNER.rst``).
The transistor period is one 50% period of the whole link at a 50 ps
maximum step, TX schematic and RX extracted.

.. list-table:: Model figures
   :header-rows: 1
   :widths: 34 8 8 8 8 14 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Edge delay, rising, 30 to 80% duty
     - 6.99
     - 9.78
     - 16.39
     - ns
     - model
     - ``model_final``
   * - Edge delay, falling, 30 to 80% duty
     - 19.24
     - 19.77
     - 23.29
     - ns
     - model
     - ``model_final``
   * - Edge delay of one 50% period, rising
     - 7.27
     - 10.23
     - 17.90
     - ns
     - TX schematic, RX extracted, 50 ps step
     - ``model_final``
   * - Edge delay of one 50% period, falling
     - 18.97
     - 19.62
     - 21.20
     - ns
     - TX schematic, RX extracted, 50 ps step
     - ``model_final``
   * - Model against transistors, largest edge delay difference (limit 3 ns)
     - 0.16
     - 0.45
     - 2.09
     - ns
     - model and transistors
     - ``model_final``
   * - Duty error, duty 10 to 90%
     - 0.16
     - 0.50
     - 0.82
     - points
     - model
     - model records
   * - Shortest PWM pulse passed as one output pulse
     - 2.6
     - 4.5
     - 10.5
     - ns
     - model
     - model records
   * - Highest PWM frequency decoded, 50% duty
     - 1.85
     - 3.06
     - 11.4
     - MHz
     - model
     - model records

The highest frequency is set at every corner by the duty error, which
passes 3 points once the gap between the falling and rising delays reaches
3% of the period, not by a missing edge. It is lowest at ff_cold, where that
gap is largest (16 ns).

Typical curves
--------------

The plots are generated files. ``make plots`` runs the ``carrier_wave``
bench of ``records/plots.toml`` at tt and then ``tools/plots.py``, which reads
the runs named below and writes the PNGs into ``doc/``. Each plot names its
run in a footnote, and the script prints the files it read. You choose the
runs with ``make plots LINK_RUN=... MISMATCH_RUN=... MODEL_CSV=...``, where
the first two are run folders and the last is the CSV of the model's duty
records. If the link run lacks a corner, the script takes the newest run
beside it that holds all five and prints which. The plots below were made
from these runs of the design of commit 46662ff.

.. list-table:: Plot sources
   :header-rows: 1

   * - Plot
     - Run read
   * - ``carrier_burst.png``
     - ``build/signoff/plots``, the ``carrier_wave`` bench at tt as
       ``make plots`` runs it
   * - ``link_delay.png``
     - ``build/signoff/sheet_link``, made by ``signoff sim
       signoff/ascent_bridge.toml link --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/signoff/sheet_link``.
       Its figures agree with the ``link`` run above at all five corners.
   * - ``mismatch_margins.png``
     - ``build/signoff/main_mm40``, the ``rx_mismatch`` run above (40 samples
       at ss_cold, on commit 15d0dff)
   * - ``model_duty.png``
     - ``build/model/duty_records_tt.csv``, written by ``make model-records
       MODEL_RUN=build/signoff/model_final``
   * - ``rx_core_layout.png``
     - ``make layout``

.. figure:: carrier_burst.png

   Carrier at the RX input (``rp`` - ``rn``) over one 100 ns burst at tt,
   with the start and the stop enlarged. TX schematic, RX extracted, 10 ps
   step.

.. figure:: link_delay.png

   Edge delay from ``pwm`` to ``out`` at the five corners, worst of 30, 50
   and 80% duty. TX schematic, RX extracted.

.. figure:: mismatch_margins.png

   Receiver margins of the 40 mismatch samples at ss_cold. RX extracted.

.. figure:: model_duty.png

   Duty error and edge delay against duty from 10 to 90% at 500 kHz, model
   with the parameters fitted at tt.

.. figure:: rx_core_layout.png

   The drawn RX core, 451.8 um by 201.5 um.

Design notes
------------

Stack supply
~~~~~~~~~~~~

The stack runs from 1.08 to 1.2 V, which the specification sets from the
class-D drain peak. A hard class-D drain with a centre-tapped coil peaks near
pi times its stage supply. *Package-scale galvanically isolated systems for
data transfer*, section 2.4.1, gives 3.27 times, and an ideal centre-tapped
coil gives 3.3 times with uncoupled halves and 3.44 times with halves coupled
at 0.5, as here. With three stages and the ballast, each stage sees about
0.34 V at tt and up to 0.38 V at ff in the ``carrier`` run, so a hard
class-D peak would reach 1.19 to 1.31 V at ff, close to the 1.32 V limit.

The simulated stages do not run in hard class-D. With these coils (Q of 4,
halves coupled at 0.5, a stiff centre tap) each pair settles into a
near-sinusoidal mode, in which each drain swings from just above its source
to about twice the stage supply. In the ``carrier_wave`` run the settled
drain peaks are 1.79 to 2.22 times the stage supply over the five corners.
A simulation forced into class-D at the start fell back to the same mode.
Each gate is driven through C_B (1.54 pF in the NMOS stages, 6.1 pF in the
PMOS stage, several times the switch gate) from the opposite drain and
follows most of its swing about the bias on R_B, so the switches are driven
by a sine rather than a square wave. The oscillator drains peak at 0.88 V
or less from their sources, start included. The stack is still fed through an rppd ballast of about 14 ohm,
which drops 8% of ``vtx``.

The highest device voltage is instead set by the devices that connect a
stage node to the logic rails at ``vtx`` and ``gtx``. At all corners but
ss_cold it is the stage 1 window switch of the start circuit, whose n-well
sits at ``vtx`` while its drain follows a stage 1 gate that dips slightly
below ``gtx`` at the edges of a burst. Its peak is ``vtx`` plus that dip, 1.264 V at ff_hot, 56 mV
under the 1.32 V limit, so ``vtx`` must not exceed 1.2 V. At ss_cold the
peak is on the input inverter of the stage 3 drive (1.145 V). The clamps meet
the same stress, because their gates are driven to a rail while PWM is low.
In an earlier cut the stage 1 clamp saw 1.32 V from gate to drain at the stop
edge, where the ringing tank pulled its gate node about
80 mV below ``gtx``. The NMOS clamps were doubled to 32 um, which brought the
worst gate-drain peak to 1.28 V at ff_hot. At the low end, 1.08 V still
gives a carrier of 49.3 mV at ss_hot against the 40 mV floor.

Cs value
~~~~~~~~

Cs is a 32 um by 32 um ``cap_cmim`` of 1.54 pF between the p drains and
between the n drains of neighbouring stages, four in all. It must lock the
three oscillators to one frequency and phase, because their coil voltages
only add in the RX coil when they swing together. It also sets the direction
of the start kick. Cs holds the p drains in phase, so the p drains take the
rising kick line and the n drains the falling one, and the three coils start
the same way.

A sweep in *Package-scale galvanically isolated systems for data transfer*,
section 2.4.2, found the stages firmly in phase above about 1 pF, and 1.5 pF
was chosen there. Cs is not free. The middle stage carries two Cs and the
outer stages one, and between the NMOS middle stage and the PMOS top stage Cs
carries an even-harmonic current, because their waveforms are mirror images.
Unless the tanks are retuned for it, Cs of 1 to 1.5 pF makes the upper two
stages run 18 to 24% slow, and stage 1 then takes about 8% more than its
third of the stack (row R3 of ``doc/design_review.rst``). The tank capacitor
Cp of each stage is therefore sized with Cs and the start devices in place
(33.5, 37.5 and 19.5 um sides), which gives 1.985 GHz and shares of 33.4,
33.2 and 33.3% at tt. A different Cs means retuning the three Cp, and the
cited sweep puts the locking limit near 1 pF.

The coupling kp between neighbouring TX coils depends on the package. In
``make kp-sweep`` (``doc/kp_sweep.rst``), with kp from -0.03 to +0.03 at
ff_hot and ss_hot, the carrier stayed at 48.6 mV or more, between 1.907 and
2.060 GHz, and the highest device voltage at 1.280 V or less, so every
carrier limit holds over that range.

Start sequence
~~~~~~~~~~~~~~

ngspice has no device noise in transient, so an oscillator that grows from a
symmetric state starts when integration error lets it. An earlier cut started
in 11.5 ns at a 10 ps step and in 33 to 105 ns in the ``link`` bench. The
start circuit sets the start by switch edges instead.

While PWM is low, the clamps hold the gates at their sources and the run
switches keep R_B off the gates, so no current flows from the hold node into
the clamps. Each hold node keeps the gate bias of its stage on a MIM of 10 pF
(30 pF in the PMOS stage), fed at all times by ``tx_bias`` and set by a
replica of the switch.

At the rising edge the drives release the clamps, the middle one 0.26 ns
after the edge at tt. One inverter chain in ``tx_timing``, between ``gtx`` and
``vtx``, delays the edge to t0 (0.76 ns at tt) and then to t3 (about
1.4 ns). Between t0 and t3 the window lines close low-resistance switches in
``tx_start`` and ``tx_start_m`` that tie each gate to its hold node, and at
t0 the charge lines connect R_B and step return capacitors that give back
the charge the gates draw. Return capacitors of 2.7 pF and 0.9 pF on the same
line do the same for nodes A and B. Three inverters after t3, when the
window has ended and the gates are free, the kick lines step 96 fF capacitors
on all six drains, p drains up and n drains down. The window is a NAND of t0
and the inverted t3, so the falling edge does not open it.

The lines of the chain drive the switches of all three stages directly, with
NMOS and PMOS switches together in the outer stages and PMOS only in the
middle stage, whose hold node sits about 0.93 V up. The stages are released within
28 ps of each other at tt and 209 ps at ss_cold. The carrier reaches half its
amplitude 2.8 ns after the edge at tt and 7.5 ns at ss_cold, the same for a
first burst and for a burst after 400 ns off.

Device choice
~~~~~~~~~~~~~

The transistors are all ``sg13_lv_nmos`` or ``sg13_lv_pmos``, and the
specification holds every TX device to 1.32 V. The stack gives each oscillator
pair about a third of ``vtx``. The switches are 0.13 um long, 192 um wide in
the NMOS stages and 518 um in the PMOS stage, 2.7 times wider for the same
switch resistance.

Stage 2 sits between node B and node A, so its NMOS pair and its clamps have
their source and body at node B. They are placed in an isolated p-well
(``isolbox``), whose n-well ring is tied to ``vtx``. Its 120 um square is an
estimate, because the TX is not drawn yet. Stage 3 is a PMOS pair with its
source and n-well at the ballasted supply, so it needs no isolated well. Its
drive takes the PWM in the opposite polarity to the NMOS stages, because its
PMOS clamps hold with their gates low.

Apart from wire estimates, the resistors on the dies are the kit's ``rppd``
poly resistor. These include the ballast, R_B (2 squares, about 520 ohm), the
stack divider (about 380 ohm a leg) and the RX loads and bias. Capacitors are ``cap_cmim``. These include Cp, C_B, Cs,
the hold, return and kick capacitors, the decoupling, C_rx and the RX
coupling capacitors. The rectifier pairs are 256 um² a device (192u/1.33u)
to keep their random offset small against the threshold.

Limitations
-----------

* At ss_hot the receiver has no margin for mismatch. In the recorded 40-sample
  run (``make mismatch-hot``, on the schematic core) 2 samples fail, one
  missing all three 40 mV bursts and one toggling at 10 mV. The specification
  holds mismatch at ss_cold only (``doc/mismatch.rst``).
* The falling-edge delay at ff_cold (21.6 ns) misses the 20 ns stretch goal.
* The start is slowest at ss_cold (7.5 ns), where the stages are released
  209 ps apart against an aim of 50 ps. The stage shares stray outside 1% of
  a third at ss_cold and at ff. Neither moves a limit.
* The TX is a schematic with estimated wire loads. Several of its MIMs exceed
  the 5625 um² that rule MIM.g allows a single MIM and must be split before
  it is drawn.
* TX and RX dies at different process corners are not simulated, because
  ngspice loads one process corner for both. ``doc/crossed_corners.rst``
  records passives against transistors and the sf and fs corners instead.
* The benches tie ``gtx`` and ``grx`` together. The common-mode transient
  immunity study is not made.
* The comparator shows no hysteresis in its DC sweep at any corner, and its
  offset sigma at ss_cold (1.32 mV over 40 samples) is 0.63% of the load
  drop against a budget of 0.5% (``doc/comparator_thresholds.rst``). The
  mismatch rows still pass at ss_cold.
* The ``link`` bench's own step under-resolves the carrier at the cold
  corners, so its delays there are off by up to 1.9 ns. The model bench's
  one-period figures at a 50 ps step stand for them.
* The recorded mismatch run at ss_cold has 100 samples, not 300.
