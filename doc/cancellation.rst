Cancellation attempts
=====================

The cancellation row asks for IIP3 at the procedure's code to beat code 0 by 3 dB at tt. On
the schematic the code moves IIP3 by less than 0.3 dB in every version we have run, because
the IM3 of the quad and load (about +5 dBm on its own) sets IIP3 and lies in quadrature with
the transconductor's IM3. The design failure note "IM3 of the quad sets IIP3 at every code"
gives the analysis. The row therefore stays in the pending list after the three attempts
below, and we have asked the specification's owner to mark it out of reach for this
architecture.

Each figure below is from ``signoff sim signoff/mixer.toml codesweep --corner tt`` and
``signoff sim signoff/mixer.toml twotone --corner tt`` on the schematic. Attempts 2 and 3
were run on 24 December 2026 in scratch clones with the listed sizes changed, and are not in
the tree.

.. list-table::
   :header-rows: 1
   :widths: 22 36 10 10 10 12

   * - Attempt
     - Change from the first cut
     - IIP3, code 0
     - IIP3, code 8
     - Cancellation
     - Gain, power
   * - 1, first cut (the tree)
     - none
     - +4.20 dBm
     - +4.06 dBm
     - -0.05 dB
     - 4.69 dB, 11.65 mW
   * - 2, back end toward linear
     - main pair 60 um, bleed 90 um, load l = 4.0 um, main replica MNR 3.75 um, quad replica RQ l = 34 um
     - +5.30 dBm
     - +5.45 dBm
     - +0.19 dB
     - 5.05 dB, 11.51 mW
   * - 3, six times the auxiliary current
     - DAC master MPD 1.33 um instead of 8 um
     - +4.20 dBm
     - +3.20 dBm
     - 0 dB
     - 5.17 dB, 11.96 mW

Since these attempts the load was raised to 375 ohm and the follower shortened, for the gain at
the worst crossing. With those sizes the row reads -0.15 dB (signoff run, 24 December 2026),
the same finding.

Attempt 2 came from a sizing exploration of the back end. It raises IIP3 by 1.3 dB and meets the
twotone bench's rows at tt, but the code still moves IIP3 by 0.2 dB, because the wider main pair sits
closer to its own gm3 zero and leaves the auxiliary pair little to cancel. It is not in the
tree, because its corners have not been run.

Attempt 3 makes the auxiliary pair's gm3 large enough to cancel the main pair at a low code.
IIP3 then falls with every code (3.6 dBm at code 1, 2.8 dBm at code 15), and the procedure
holds code 0. The auxiliary IM3 adds to the back end's term instead of cancelling it, which
agrees with the quadrature analysis.

In an earlier session an ideal cascode between the Gm drains and the switches, placed in a
copy of the netlist, was worth 2.4 to 3.5 dB of IIP3. Those runs were not kept. A real
cascode needs one more saturated device in the stack, and the saturation row leaves 18.6 mV at
ss_cold, so we have not tried one.
