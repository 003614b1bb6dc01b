SNDR and DNL on the model
==========================

These figures come from the model, with parameters from block runs of the extracted
first stage and the other blocks' schematics at each corner (make sndr-long of 06d5f5f). A coherent sine of
512 conversions is swept in amplitude, and the DNL comes from a fine-mode ramp of
524288 conversions (128 a code) with the model's noise on, at 12 bits.

.. list-table:: SNDR (dB) against amplitude
   :header-rows: 1

   * - Amplitude (V pp diff)
     - tt fine
     - tt fast
     - ss_cold fine
     - ss_cold fast
     - ff_hot fine
     - ff_hot fast
   * - 0.0008
     - 4.8
     - -1.9
     - 6.4
     - -0.3
     - 3.7
     - -3.2
   * - 0.0024
     - 14.2
     - 7.8
     - 16.1
     - 9.6
     - 13.2
     - 6.6
   * - 0.0080
     - 25.0
     - 18.7
     - 26.6
     - 19.8
     - 23.9
     - 17.1
   * - 0.0240
     - 34.6
     - 27.9
     - 36.3
     - 29.2
     - 33.4
     - 26.7
   * - 0.0800
     - 44.9
     - 38.3
     - 46.6
     - 40.0
     - 43.7
     - 37.4
   * - 0.2400
     - 54.3
     - 47.9
     - 56.0
     - 49.2
     - 53.1
     - 46.5
   * - 0.4000
     - 58.8
     - 52.4
     - 60.4
     - 53.2
     - 57.5
     - 51.0
   * - 0.5600
     - 61.8
     - 55.5
     - 62.9
     - 55.9
     - 60.1
     - 54.0
   * - 0.7200
     - 63.9
     - 57.3
     - 65.1
     - 58.1
     - 62.0
     - 56.1
   * - 0.8000
     - 64.8
     - 58.2
     - 65.8
     - 59.3
     - 62.6
     - 56.7

At full scale (0.8 V pp) the specification asks for 66 dB in fine mode and 56 dB in fast
mode. The fine-mode DNL at 12 bits is 0.789 LSB at tt, 0.616 LSB at ss_cold and
0.289 LSB at ff_hot, against the stretch goal of 0.5 LSB.
