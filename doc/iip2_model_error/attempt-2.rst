IIP2 model attempt 2: 100 uA steps
==================================

The test current at the Gm drains was cut from 400 to 100 uA, about a fifth of the quad's rest
current per side, so that the curvature is taken where the pair stays well on. Everything else
is as in attempt 1. The run was made on 25 December 2026 in a scratch copy of the tree with
``TAIL_STEP = 100e-6`` in ossicle/characterize.py::

    signoff sim signoff/mixer.toml iip2 --corner tt -j 4 --out /tmp/runs/iip2_a1

.. list-table::
   :header-rows: 1

   * - Sample
     - Transistors
     - Model
     - Error
   * - 1
     - +73.8 dBm
     - +65.8 dBm
     - 8.0 dB
   * - 2
     - +52.7 dBm
     - +61.1 dBm
     - 8.4 dB
   * - 3
     - +79.3 dBm
     - +64.2 dBm
     - 15.1 dB
   * - 4
     - +64.8 dBm
     - +50.8 dBm
     - 14.0 dB

What it shows: the curvatures moved by less than 15 % (sample 4: 2.46 and 2.27 per ampere on
GM_P), so the DC output of each pair is close to quadratic over that range and the step is not
the cause. The quasi-static curvature overstates the IM2 that the saturated switches make from
the RF current, which moves the tail within each LO period. The step was not kept.
