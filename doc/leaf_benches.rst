Leaf benches
============

Each leaf has a short bench in which it is loaded by its real neighbours. The figures below
were printed by ``signoff sim signoff/mixer.toml BENCH --corner X`` on the schematic on 24
December 2026. ss_cold is ss, 1.08 V, -40 C with wcs passives, and ff_hot is ff, 1.32 V,
85 C with bcs passives.

LO buffer
---------

The bench drives LO_P and LO_N from 50 ohm per side with a 0.3 V peak trapezoid at
2.25 GHz (40 ps edges) and reads the swing at the quad gates between 4 and 8 ns. The quad
sits on the real transconductor and load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing at the quad gates
     - Swing at the buffer output
     - Swing at the buffer gates
     - Buffer current
   * - tt
     - 0.303 V
     - 0.338 V
     - 0.271 V
     - 3.22 mA
   * - ss_cold
     - 0.321 V
     - 0.356 V
     - 0.274 V
     - 2.87 mA
   * - ff_hot
     - 0.271 V
     - 0.305 V
     - 0.267 V
     - 3.50 mA

The budget is 0.3 V peak per side at ss_cold and ff_hot, so ff_hot misses by 29 mV. The
cause and the sizes tried are in the design failure note "LO swing short of 0.3 V at
ff_hot", and the miss stands in the pending list.

IF follower
-----------

The bench drives the real load with an ideal differential current of 0.56 mA peak per side,
which gives 0.2 V peak per side at the load at tt, and reads the follower's output at the next stage's 1 kohm and 0.5 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output DC
     - Output swing per side
     - Sink margin at the trough
     - Gain, load to output
     - Current
   * - tt
     - 0.606 V
     - 0.147 V
     - 224 mV
     - -2.58 dB
     - 1.56 mA
   * - ss_cold
     - 0.428 V
     - 0.159 V
     - 80 mV
     - -2.45 dB
     - 1.37 mA
   * - ff_hot
     - 0.786 V
     - 0.134 V
     - 372 mV
     - -2.70 dB
     - 1.71 mA

The sink stays saturated at the trough at every corner, with the least margin at ss_cold.

Bias and DAC
------------

At tt the bias cell draws 369 uA from VDD with IREF at 50 uA. The DAC gives 0 at code 0, a
pedestal of 14.2 uA at code 1 and 36.4 uA at code 15, with steps between 1.51 and 1.59 uA,
so it is monotonic. The main replica carries 133 uA and the auxiliary replica 25.3 uA at
code 8.

Gates above VDD
---------------

The AC-coupled gates swing around a bias near or at VDD, so their peaks rise above the
supply. At ff_hot the LO buffer gates reach 1.58 V and the quad gates 1.10 V with VDD at
1.32 V. At ss_cold the quad gates reach 1.29 V with VDD at 1.08 V. These are peaks of the
gate node itself. From the DC levels of the sources and drains we estimate the
gate-to-source and gate-to-drain voltages at about 1 V at those peaks. That estimate has not
been checked over the transient or against the kit's reliability limits, and stands in the
pending list as ``overvoltage``.
