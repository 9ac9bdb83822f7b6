IIP2 model attempt 3: the transconductor's term alone
=====================================================

The iip2 bench also prints the model's IIP2 without the quad's term
(model_iip2_without_quad_dbm), from the same runs as attempt 1. That is the model of the first
cut, before the quad's term was added, applied to the saturated-switch design.

.. list-table::
   :header-rows: 1

   * - Sample
     - Transistors
     - Model, transconductor term alone
     - Error
   * - 1
     - +73.8 dBm
     - +70.6 dBm
     - 3.2 dB
   * - 2
     - +52.7 dBm
     - +56.1 dBm
     - 3.4 dB
   * - 3
     - +79.3 dBm
     - +71.3 dBm
     - 8.0 dB
   * - 4
     - +64.8 dBm
     - +68.5 dBm
     - 3.7 dB

What it shows: the transconductor's term alone comes closest, 8.0 dB at worst, which is the best
figure of the three attempts, but it still misses the 6 dB of the row and reads 11.7 dB high in
sample 5 of the same 10-sample run. The landed model keeps the quad's term, which set IIP2 with
the switches in triode (attempt 1), and the row stays in the pending list with this figure.
