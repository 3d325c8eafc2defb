TX coil coupling sweep
======================

The three TX coils lie side by side in one plane, so each coil couples to
its neighbours with a negative coefficient. The coupler model uses kp =
-0.02 between neighbours (coils 1 and 2, and coils 2 and 3) and -0.005
between the outer two. Both are estimates for a layout that is not drawn
yet. The record below shows how the TX carrier and the drain peaks move if
the neighbours' coupling turns out anywhere from -0.03 to +0.03.

How the sweep is set
--------------------

The neighbours' coupling is the parameter ``coil_kp`` in
``spice/coupler.spice``, with the design value -0.02. Each of the four
half-to-half elements between two neighbouring coils carries 3/4 of it, as
the other couplings do, so the end-to-end value is ``coil_kp`` itself. The
outer pair stays at its design value of -0.005 in every run of the sweep,
and the coupling to the RX coil stays at 0.008. The RX tank is not retuned,
so it stays at the 1.985 GHz of the design.

You can run the sweep with::

   make kp-sweep

which runs ``signoff sim signoff/ascent_bridge.toml carrier --corner
ff_hot,ss_hot --at coil_kp=-0.03,-0.02,-0.01,0,0.01,0.02,0.03 -j 2``. The
``carrier`` bench prints ``coil_kp`` beside its figures, so the log of
every run names the value it was built with. In the expanded netlist of a
run at ``coil_kp=0.03`` the elements between neighbours read 0.0225 and
those between the outer coils -0.00375, which are 3/4 of 0.03 and of
-0.005.

ff_hot has the highest carrier frequency and the largest drain swing of
the locked corners, and ss_hot the weakest drive and the smallest carrier.
The other corners were not run.

Results
-------

Every figure below comes from one ``make kp-sweep`` run on commit b16989b,
with the TX on its schematic and the RX core extracted from its layout. The
start is the time from the PWM edge to half the settled carrier at the
rectifier input, for the first burst and for a second one after 400 ns
off. The stop is the time from the falling PWM edge to the last carrier
peak above a tenth of the settled amplitude, the later of the two bursts.

.. list-table:: ``carrier`` at ff_hot
   :header-rows: 1

   * - kp
     - Carrier (mV)
     - Carrier (GHz)
     - Peak device voltage (V)
     - Start, first / second burst (ns)
     - Stop (ns)
   * - -0.03
     - 63.7
     - 2.060
     - 1.276
     - 2.17 / 2.17
     - 2.05
   * - -0.02 (design)
     - 63.9
     - 2.046
     - 1.264
     - 2.18 / 2.18
     - 2.06
   * - -0.01
     - 63.9
     - 2.033
     - 1.256
     - 2.19 / 2.19
     - 2.05
   * - 0
     - 63.7
     - 2.020
     - 1.272
     - 2.19 / 2.19
     - 2.02
   * - +0.01
     - 63.4
     - 2.008
     - 1.276
     - 2.20 / 2.20
     - 2.07
   * - +0.02
     - 62.9
     - 1.996
     - 1.265
     - 2.20 / 2.20
     - 2.09
   * - +0.03
     - 62.3
     - 1.984
     - 1.280
     - 2.01 / 2.01
     - 2.01

.. list-table:: ``carrier`` at ss_hot
   :header-rows: 1

   * - kp
     - Carrier (mV)
     - Carrier (GHz)
     - Peak device voltage (V)
     - Start, first / second burst (ns)
     - Stop (ns)
   * - -0.03
     - 48.6
     - 1.984
     - 1.131
     - 4.21 / 4.21
     - 2.60
   * - -0.02 (design)
     - 49.3
     - 1.970
     - 1.130
     - 4.22 / 4.22
     - 2.76
   * - -0.01
     - 49.7
     - 1.957
     - 1.129
     - 4.23 / 4.23
     - 2.66
   * - 0
     - 50.1
     - 1.944
     - 1.134
     - 4.24 / 4.24
     - 2.58
   * - +0.01
     - 50.3
     - 1.931
     - 1.130
     - 4.25 / 4.25
     - 2.64
   * - +0.02
     - 50.4
     - 1.919
     - 1.129
     - 4.26 / 4.26
     - 2.77
   * - +0.03
     - 50.3
     - 1.907
     - 1.134
     - 4.27 / 4.27
     - 2.80

The specification's limits are a carrier of at least 40 mV, a frequency
between 1.8 and 2.2 GHz, and a peak device voltage of at most 1.32 V. All
14 runs meet all three, and none failed. The design value reproduces the
figures of the locked ``carrier`` runs at both corners.

The carrier frequency falls by about 13 MHz for each step of +0.01, from
2.060 to 1.984 GHz at ff_hot and from 1.984 to 1.907 GHz at ss_hot, because
a more positive coupling adds to each coil's inductance while all three
stages swing in phase. The lowest frequency stays 107 MHz above the limit.
The carrier amplitude changes by at most 3.5% over the sweep. The smallest,
48.6 mV at ss_hot and kp = -0.03, leaves 8.6 mV above the limit.

The peak device voltage does not follow kp in a simple way. At ff_hot it lies
between 1.256 and 1.280 V, with the highest value at kp = +0.03, which
leaves 40 mV to the 1.32 V limit against 56 mV at the design value. At
ss_hot it stays between 1.129 and 1.134 V.

The start barely moves, except at ff_hot and kp = +0.03, where it reads
0.19 ns earlier than its neighbours. The deck of that run was rerun in
ngspice with a 5 ps step in place of 10 ps. It read a start of 2.006 ns on
both bursts, a carrier of 62.3 mV at 1.986 GHz, and a peak device voltage
of 1.275 V, so the early start is not an effect of the step. In its
waveform one half cycle of the growing carrier peaks at 31.5 mV, just above
half of the settled 62.3 mV, so the start is counted from that half cycle
and not from the next. The stop moves by up to 0.2 ns, because it is counted to the
last carrier peak above a tenth of the amplitude, and those peaks come
half a period apart.
