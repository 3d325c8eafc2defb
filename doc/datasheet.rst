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

The RX coil is resonated at the carrier by C_rx, and its centre tap is the
rectifier's common source. The rectifier is a signal pair and a replica pair
on one tail, all four in weak inversion. Each signal device takes one coil
end on its gate, through a coupling capacitor, and the other coil end on its
source, so it sees the whole carrier from gate to source. The replica gates
sit a share of the bias diode's voltage above and below the signal gates'
bias, so the two pairs balance at a carrier amplitude that is the same at
every temperature. A carrier above it makes the signal pair draw more than
the replica, and the comparator drives ``out`` high. While ``out`` is high,
the comparator's decision narrows the replica split, which lowers the
threshold from about 29 mV to about 25 mV of carrier. This is the
receiver's hysteresis, and it is made where the threshold is, so it is a
fixed carrier step at every corner. A beta-multiplier with its own start-up
circuit biases both blocks. The rectifier and the comparator form the drawn
core, ``rx_core``.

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
capacitance. The source column says which applies. Every figure of the table
below comes from one clean CI run (``bash .ci/run``) on commit 93e9158,
except the oscillator drain peak, which comes from the ``carrier_wave`` run
``sheet_wave`` on commit 46662ff, before the kick finals were widened, and
the rows of the runs ``link_steady`` and ``readiness``, which are records
made outside CI on the receiver of that commit.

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
     - 9.13
     - 12.44
     - 20.66
     - ns
     - 40
     - TX schematic, RX extracted
     - ``link``
   * - Edge delay, falling
     - 24.55
     - 25.95
     - 26.39
     - ns
     - 40
     - TX schematic, RX extracted
     - ``link``
   * - Duty error at 30% duty, after an 80% period
     - 0.23
     - 0.68
     - 0.77
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link``
   * - Duty error at 50% duty, after a 30% period
     - 0.28
     - 0.69
     - 0.76
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link``
   * - Duty error at 80% duty, first period from idle
     - 0.27
     - 0.66
     - 0.74
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link``
   * - Duty error in steady PWM at 30% duty
     - 0.35
     - 0.77
     - 0.82
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link_steady``
   * - Duty error in steady PWM at 50% duty
     - 0.27
     - 0.68
     - 0.75
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link_steady``
   * - Duty error in steady PWM at 80% duty
     - 0.19
     - 0.61
     - 0.71
     - points
     - ±3
     - TX schematic, RX extracted
     - ``link_steady``
   * - Power, TX and RX, 50% duty
     -
     - 5.69
     -
     - mW
     - 14 (tt)
     - TX schematic, RX extracted
     - ``link``
   * - Carrier at the loaded rectifier input, peak
     - 51.3
     - 59.4
     - 64.3
     - mV
     - 40 min
     - TX schematic
     - ``carrier``
   * - Carrier frequency
     - 1.935
     - 1.975
     - 2.032
     - GHz
     - 1.8 to 2.2
     - TX schematic
     - ``carrier``
   * - Peak drain-source voltage of any TX device, junctions and capacitors
       included
     - 1.145
     - 1.203
     - 1.279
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
     - 1.91
     - 2.57
     - 6.70
     - ns
     -
     - TX schematic
     - ``carrier``
   * - Carrier stop, PWM edge to last peak above 10%
     - 1.98
     - 2.23
     - 2.69
     - ns
     -
     - TX schematic
     - ``carrier``
   * - Receiver delay, rising, from half carrier amplitude
     - 12.18
     - 14.78
     - 17.83
     - ns
     -
     - RX extracted
     - ``core``
   * - Receiver delay, falling, from half carrier amplitude
     - 13.67
     - 16.49
     - 21.36
     - ns
     -
     - RX extracted
     - ``core``
   * - Margin at 40 mV carrier, no mismatch, on the rising trip, net of the
       split's step (``rect - ref``)
     - 14.14
     - 26.19
     - 45.39
     - mV
     - above 0
     - RX extracted
     - ``core``
   * - Margin at 10 mV carrier, no mismatch, on the falling trip, net of the
       split's step (``rect - ref``)
     - 10.22
     - 20.01
     - 33.76
     - mV
     - above 0
     - RX extracted
     - ``core``
   * - Hysteresis of ``rect - ref``, the split's step
     - 6.46
     - 11.14
     - 17.42
     - mV
     -
     - RX schematic (DC)
     - ``hysteresis``
   * - Noise of ``rect - ref``, rms, 1 kHz to 10 GHz, from ``.noise``
     - 0.339
     - 0.371
     - 0.404
     - mV
     -
     - RX schematic
     - ``hysteresis``
   * - Hysteresis over rms noise
     - 17.6
     - 30.0
     - 44.2
     -
     - 5 min (own row)
     - RX schematic
     - ``hysteresis``
   * - Hysteresis over the span from 10 mV to 40 mV carrier
     - 0.111
     - 0.136
     - 0.152
     -
     - 0.25 max (own row)
     - RX schematic
     - ``hysteresis``
   * - RX bias currents settling, worst of a supply ramp, the
       zero-current state and a brown-out
     - 0.090
     - 0.101
     - 0.112
     - us
     - 10
     - bias schematic, RX extracted
     - ``startup``
   * - Ready after power-up, from the end of a 100 ns ``vdd`` ramp from 0 V
       until a PWM edge is recovered within 1 ns of its settled delay
     - 1.5
     - 2.0
     - 2.5
     - us
     -
     - bias schematic, RX extracted
     - ``readiness``
   * - RX bias loop gain, largest
     - -9.28
     - -9.12
     - -8.89
     - dB
     - -3
     - bias schematic, RX extracted
     - ``bias_loop``

The specification sets the power limit at tt only. The CI run read 4.50 mW
at ss_cold and 7.36 mW at ff_hot.

The ``link`` bench starts from the settled operating point and reads one
period of each duty, in the order 80, 30 and 50%, so each duty row is read
on a period that follows a different one. The 30% period follows an 80%
period, which leaves it 0.4 us off before its rise. In steady PWM every
period follows one of its own duty. The run ``link_steady``
(``make link-steady``) puts three periods of one duty in the ``link``
bench, and the steady rows give the larger duty error of the second and
third periods. At 30% duty steady PWM reads 0.05 to 0.12 points more than
the period after an 80% period, up to 0.82 points, and 0.77 against 0.68 at
tt. At 50% duty the two agree within 0.02 points at every corner, and at
80% the steady figures are 0.03 to 0.08 points lower than those of the
first period from idle.

The receiver needs 1.5 to 2.5 us after a fast power-up before it recovers
an edge with its settled delay, latest at ss_cold (``doc/readiness.rst``).
That figure is read on the RX alone, driven through the coupler by a
carrier of 50 mV shaped like the TX's, with bursts at 0.5 us steps up to
3 us after the ramp, so the true time can be up to 0.5 us shorter. Edges
before it come late. At ss_cold the rising edge of a burst 1 us after the
ramp came 175 ns late and its falling edge 3 ns early, which cut that
output pulse by 178 ns.

The stretch goal of 20 ns on each edge is met on the rising edge at all but
ss_cold (20.66 ns) and missed on the falling edge at every corner (24.55 to
26.39 ns). The ``link`` bench holds its step to about 48 ps or less from
2 ns before each PWM rise to 40 ns after each fall, past the output's fall.
The same deck at a 25 ps maximum step (runs ``link_ref_ff`` and
``link_ref_rest``) read the falling delay 0.18 to 0.48 ns later, the
rising delay within 0.34 ns and the duty errors within 0.03 points at every
corner. The peak drain-source
voltage is taken over all 97 MOS and 40 MIM instances of the TX, read out of
the netlists. It falls at a burst's stop at the fast corners and depends on
the carrier's phase there, so it reads between 1.248 and 1.276 V at ff_cold
from run to run (the ``make carrier-phase`` run ``carrier_phase`` and the
fixed 10 ps run ``carrier_ref_ff_cold``).

The receiver is untrimmed. Over 40 fixed-seed mismatch samples at ss_cold
(``vdd`` at 1.08 V, -40 C) all 40 mV bursts are decoded and no 10 mV burst
makes ``out`` toggle. The margins are net of the split's step.

.. list-table:: Mismatch at ss_cold, 40 samples, RX extracted (CI run on commit 93e9158)
   :header-rows: 1

   * - Margin, in mV of ``rect - ref``
     - Mean
     - Sigma
     - Least
     - Unit
   * - 40 mV carrier decoded, on the rising trip
     - 31.08
     - 2.78
     - 26.48 (sample 30)
     - mV
   * - 10 mV carrier rejected, on the falling trip
     - 29.03
     - 2.16
     - 25.12 (sample 14)
     - mV
   * - No carrier, on the falling trip
     - 39.63
     - 2.21
     - 35.63 (sample 14)
     - mV

Each trip is read on a ramp of the carrier and lags it by the comparator's
delay, so the margins read a few mV low (``doc/mismatch.rst``). At ss_hot,
where the response is smallest, the record ``make mismatch-hot`` (run
``mismatch_hot_final``) reads 14.38, 2.52 and 8.86 mV at 40 mV and 9.94,
1.78 and 6.14 mV at 10 mV, with no sample failing.

The drawn RX core measures 326.2 um by 337.0 um. It passed the kit's KLayout
DRC with no error and matched its schematic in netgen in the CI run on commit
93e9158.

The benches in the run column ran in that CI run through ``signoff run``,
except ``carrier_wave``, ``link_steady`` and ``readiness``, which are
records made outside CI. Each command below reruns one of them alone.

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
   * - ``hysteresis``
     - ``signoff sim signoff/ascent_bridge.toml hysteresis --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``
   * - ``model``
     - ``signoff sim signoff/ascent_bridge.toml model --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5``
   * - ``link_steady``
     - ``make link-steady``, which runs ``link`` with ``--at
       steady_duty=30,50,80`` at the five corners
   * - ``readiness``, ``readiness_settled``
     - ``make readiness``, which runs the ``readiness`` bench of
       ``records/readiness.toml`` at the five corners
   * - ``carrier_wave``
     - ``signoff sim records/plots.toml carrier_wave --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/signoff/sheet_wave``
       on commit 46662ff

Model figures
~~~~~~~~~~~~~

The figures below come from the real-number model in ``model/``, whose
parameters the ``model`` bench fits at each corner from block simulations.
The parameters are from the CI run on commit 93e9158, the same as from the
run on commit 7e564c1, and the records from ``make model-records`` on those
parameters
(``doc/model_records_CORNER.rst``). The transistor period is one 50% period
of the whole link, paced like the ``link`` bench, TX schematic and RX
extracted.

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
     - 7.99
     - 10.89
     - 17.68
     - ns
     - model
     - ``model``
   * - Edge delay, falling, 30 to 80% duty
     - 24.67
     - 25.91
     - 27.09
     - ns
     - model
     - ``model``
   * - Edge delay of one 50% period, rising
     - 8.52
     - 11.45
     - 19.21
     - ns
     - TX schematic, RX extracted, paced
     - ``model``
   * - Edge delay of one 50% period, falling
     - 23.68
     - 25.30
     - 26.19
     - ns
     - TX schematic, RX extracted, paced
     - ``model``
   * - Model against transistors, largest edge delay difference (limit 3 ns)
     - 0.59
     - 0.61
     - 1.53
     - ns
     - model and transistors
     - ``model``
   * - Duty error, duty 10 to 90%
     - 0.42
     - 0.75
     - 0.83
     - points
     - model
     - model records
   * - Shortest PWM pulse passed as one output pulse
     - 3.97
     - 6.05
     - 12.17
     - ns
     - model
     - model records
   * - Highest PWM frequency decoded, 50% duty
     - 1.80
     - 1.99
     - 3.61
     - MHz
     - model
     - model records

The highest frequency is set at every corner by the duty error, which
passes 3 points once the gap between the falling and rising delays reaches
3% of the period, not by a missing edge. It is lowest at ff_cold, where that
gap is largest (about 17 ns).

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
from these runs.

.. list-table:: Plot sources
   :header-rows: 1

   * - Plot
     - Run read
   * - ``carrier_burst.png``
     - ``build/signoff/plots``, the ``carrier_wave`` bench at tt as
       ``make plots`` runs it, on commit 9048955
   * - ``link_delay.png``
     - the ``link`` bench of the CI run on commit 9048955
       (``build/signoff/ascent_bridge`` of that run)
   * - ``mismatch_margins.png``
     - the ``rx_mismatch`` bench of the same CI run (40 samples at ss_cold)
   * - ``model_duty.png``
     - ``build/model/duty_records_tt.csv``, written by ``make model-records``
       on the model parameters of the same CI run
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

   Receiver margins of the 40 mismatch samples at ss_cold, in mV of
   ``rect - ref``, the 40 mV margin on the rising trip and the 10 mV margin on
   the falling trip. RX extracted.

.. figure:: model_duty.png

   Duty error and edge delay against duty from 10 to 90% at 500 kHz, model
   with the parameters fitted at tt.

.. figure:: rx_core_layout.png

   The drawn RX core, 326.2 um by 337.0 um.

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
stage node to the logic rails at ``vtx`` and ``gtx``. It is read over every
MOS and MIM of the TX. At the fast corners and tt it is a stage 1 window
switch of the start circuit, whose n-well sits at ``vtx`` while its drain
follows a stage 1 gate that dips about 70 mV below ``gtx`` at a burst's
stop. Its peak is ``vtx`` plus that dip, 1.279 V at ff_hot, 41 mV under the
1.32 V limit, so ``vtx`` must not exceed 1.2 V. At ss_cold the peak is on
the input inverter of the stage 3 drive (1.145 V), and at ss_hot on a kick
driver of the timing chain (1.146 V). A NAND of the chain once saw 1.38 V at
ff_cold, when a falling gate pulled its floating middle node below ``gtx``,
until its inputs were swapped (``doc/design_notes.rst``). The clamps meet
the same stress, because their gates are driven to a rail while PWM is low.
In an earlier cut the stage 1 clamp saw 1.32 V from gate to drain at the stop
edge, where the ringing tank pulled its gate node about
80 mV below ``gtx``. The NMOS clamps were doubled to 32 um, which brought the
worst gate-drain peak to 1.28 V at ff_hot. At the low end, 1.08 V still
gives a carrier of 50.1 mV at ss_hot against the 40 mV floor.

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
27 ps of each other at tt and 211 ps at ss_cold. The carrier reaches half its
amplitude 2.57 ns after the edge at tt and 6.70 ns at ss_cold, the same for a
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

Receiver threshold and hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The receiver decides on ``rect - ref``, the difference between the signal
pair's and the replica pair's load drops. Both pairs run in weak
inversion, so the signal pair's current grows with the carrier as
I0(a / n U_T), while the replica pair's grows with its split dV as
cosh(dV / n U_T). Each signal device takes one coil end on its gate and the
other on its source, so a device sees the whole carrier, and the source
counts n times the gate. That makes the response about five times larger
than with gates driven against a common source, at no extra current. The
signal pair draws its share of the tail from the coil ends, which loads the
RX tank, so the tail is held to three units of the bias diode's six.

dV is a share of the bias diode's voltage, which stays within 0.42 to
0.45 V at every corner, so the threshold is a carrier amplitude at every
temperature. The split is 4.9% of that voltage while ``out`` is low and
4.2% while it is high, which puts the carrier thresholds near 29 mV rising
and 25 mV falling. The comparator's latched decision switches the split,
and a capacitive kick carries the step to the replica gates at once,
because their 200 ns gate networks would delay it. So the hysteresis lives
where the threshold is: it is a fixed step of the carrier, and it scales
with the response in ``rect - ref`` at every temperature. A hysteresis made
in the comparator would be divided by a preamplifier gain that falls at
125 C and would grow there past the release margin.

.. list-table:: Hysteresis and noise (``hysteresis`` bench, CI run on commit 93e9158, RX schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Rising trip, shift of ``rect`` (mV)
     - -43.34
     - -58.38
     - -23.26
     - -71.38
     - -29.95
   * - Falling trip, shift of ``rect`` (mV)
     - -32.20
     - -46.94
     - -16.80
     - -53.96
     - -21.47
   * - Hysteresis of ``rect - ref`` (mV)
     - 6.46
     - 11.14
     - 17.42
     - 17.42
     - 8.48
   * - Noise of ``rect - ref``, rms (mV)
     - 0.339
     - 0.371
     - 0.404
     - 0.394
     - 0.404
   * - Span from 10 mV to 40 mV carrier (mV)
     - 81.8
     - 103.4
     - 45.7
     - 132.8
     - 55.9
   * - Hysteresis over noise (at least 5)
     - 30.0
     - 33.7
     - 17.6
     - 44.2
     - 21.0
   * - Hysteresis over span (at most 0.25)
     - 0.136
     - 0.111
     - 0.141
     - 0.131
     - 0.152

The trips are read on the receiver with the split switching, as the shift
of ``rect`` ahead of the comparator at which the output rises and falls on
a slow ramp, so their difference is the split's step in ``rect - ref``. The
two rows of the project's own, at least 5 times the noise and at most a
quarter of the span, hold at every corner.

The noise is the small-signal noise of ``rect - ref`` from ``.noise`` at
idle, 1 kHz to 10 GHz, because ngspice's devices make no noise in
transient. A slow carrier ramp through the threshold with seeded noise of that size
on ``rect`` and ``ref``, ten ramps at tt and ten at ss_hot, gave no extra
output edge (``doc/chatter.rst``, run ``chatter``).

The margins against mismatch are net of the hysteresis. Over 40 samples on
the extracted core, the 40 mV margin is 14.38 mV at ss_hot with a sigma of 2.52 mV (5.7 sigma) and 31.08 mV at
ss_cold with a sigma of 2.78 mV, and the 10 mV margin 9.94 mV (1.78 mV
sigma, 5.6 sigma) and 29.03 mV (2.16 mV). No sample fails at either corner (``doc/mismatch.rst``).

Limitations
-----------

* At ss_hot, where the specification sets no mismatch run, the 40 mV margin
  is 5.7 sigma from zero over 40 mismatch samples on the extracted core
  (run ``mismatch_hot_final``), with no sample failing. The comparator's own
  offset is the largest term (``doc/mismatch.rst``).
* The falling-edge delay misses the 20 ns stretch goal at every corner
  (24.55 to 26.39 ns), and the rising edge misses it at ss_cold
  (20.66 ns). The rectifier's excursion past its threshold grows with the
  carrier and the pulse, and the return is slow.
* The output is not held low while ``vdd`` ramps up or dips. Below about
  1 V of ``vdd`` the split's switches do not conduct, and on a fast or a
  slow power-up ``out`` can go high with no carrier (``doc/design_review.rst``,
  R22 and R42). On a 100 ns ramp with no carrier, ``out`` crossed half of
  ``vdd`` at tt, ss_cold and ff_cold, and at ss_cold and ff_cold it gave a
  full-swing pulse of 23 to 32 ns after ``vdd`` had reached its level
  (``doc/readiness.rst``). PWM edges in the
  first 1.5 to 2.5 us after a fast power-up are recovered late. At ss_cold
  a rising edge 1 us after the power-up arrives about 175 ns late, far
  beyond the 40 ns limit, and cuts the first output pulse. A step of
  ``vdd`` inside its range moves the threshold for hundreds of nanoseconds
  (R37, R38 and R47).
* The start is slowest at ss_cold (6.70 ns), where the stages are released
  211 ps apart against an aim of 50 ps. The stage shares stray outside 1% of
  a third at ss_cold and at ff. Neither moves a limit.
* The TX is a schematic with estimated wire loads. Several of its MIMs exceed
  the 5625 um² that rule MIM.g allows a single MIM and must be split before
  it is drawn.
* TX and RX dies at different process corners are not simulated, because
  ngspice loads one process corner for both. ``doc/crossed_corners.rst``
  records passives against transistors and the sf and fs corners instead.
* The benches tie ``gtx`` and ``grx`` together. The common-mode transient
  immunity study is not made.
* The TX devices' peak at a burst's stop depends on the carrier's phase at
  the PWM edge, so at the fast corners it moves by up to about 28 mV between
  runs that differ only in that phase. Every run made stays under 1.28 V.
* The recorded mismatch run at ss_cold has 100 samples, not 300.
