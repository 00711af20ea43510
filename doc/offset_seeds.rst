Comparator offset over fixed seeds
==================================

This page is written by ``tools/offset_seeds.tcl`` (``make offset-seeds``) and was made on commit 41c1a1a. It runs the offset bench, one pixel with its lines and receivers on the schematic, over samples 1 to 100 of signoff's fixed-seed mismatch draw at each corner, in signoff's own simulator mode. The CI row ``offset`` judges samples 1 to 30 of the same draw, so its figure is the column for those samples. The interval is the chi-square interval of a normal sigma at 95% confidence.

.. list-table:: Offset in mV
   :header-rows: 1

   * - Corner
     - Samples
     - Mean
     - Sigma
     - 95% interval of sigma
     - Sigma of samples 1 to 30
     - Samples with no figure
   * - tt
     - 100
     - 1.639
     - 4.911
     - 4.312 to 5.705
     - 5.409
     - none
   * - ss_cold
     - 100
     - 2.082
     - 5.017
     - 4.405 to 5.828
     - 5.519
     - none
   * - ff_hot
     - 100
     - 1.299
     - 4.727
     - 4.150 to 5.491
     - 5.220
     - none

The largest sigma is at ss_cold, 5.017 mV, against the specification's limit of 10 mV.

Estimate from the matching constants
------------------------------------

The kit draws each device's threshold with a sigma of A / sqrt(W L), with A = 5.856 mV um for pfet_01v8 and 3.356 mV um for nfet_01v8, and nothing else of these devices is drawn. The input pair (W = 3 um, L = 2 um) gives 3.381 mV for the difference of its two thresholds and the mirror (W = 1.5 um, L = 4 um) gives 1.938 mV. Both work in weak inversion at 10 nA a side, where gm is the current over the slope factor and the thermal voltage, so the mirror's part is referred to the input with a gain of about one. The estimate is then 3.897 mV at every corner. The sigmas measured above are 1.21 to 1.29 times it. The estimate leaves out every device but the pair and the mirror and takes the mirror's gain as one, and no run here splits the measured sigma among the devices.
