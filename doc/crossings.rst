Crossings outside the locked corners
====================================

Each block's shortest bench, run once outside CI at the crossings that the
specification's ranges allow: slow and cold with typical passives (ss, 1.7 V,
0 C), fast and hot at low supply (ff, 1.7 V, 70 C), and passives against
transistors (ss transistors with low resistors and capacitors, ff transistors with
high ones, both at 1.8 V and 27 C). Run: ``signoff sim`` of commit 0d0429c's
design on 2026-12-25, with a configuration that adds these four corners to the
project's cells and benches (kept outside the repository), nominal devices, no
mismatch. The locked corners' figures are in the README. Rows marked [2] were run again
on 2026-12-25 after the lvt commutator and dump switches, the degeneration in units and
the drawn core: gm, commutator and intcap from their extraction (gm_block and headroom,
which read device operating points, on the schematics, whose DC is the same). Rows marked
[3] were run on 2026-12-25 on commit 7dddca2 with the changes that followed: the
transconductor's CMFB holding its outputs above vxref, the start-up bench's Gear
integration and settling measure, and the comparator bench's current per window. The row
marked [4] was run on 2026-12-26 on commit 8772d37, whose delay line takes about four
fifths of its starving current from vdd through a resistor.

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 18 18 20

   * - Block
     - Bench
     - ss, 1.7 V, 0 C, typical RC
     - ff, 1.7 V, 70 C
     - ss, low RC
     - ff, high RC
   * - bias
     - startup (1% settling after the supply's 90%, limit 20 us) [3]
     - 4.23 us (0.68 us after the 1 us ramp)
     - 2.95 us
     - 3.73 us
     - 3.63 us
   * - gm
     - gm_block (Gm at 1 MHz, range ratio of Gm) [2]
     - 32.2 uS, 5.014
     - 26.5 uS, 5.067
     - 37.6 uS, 5.014
     - 27.7 uS, 5.046
   * - commutator
     - commutator_block (on-resistance) [2]
     - 3.42 kOhm
     - 1.48 kOhm
     - 2.25 kOhm
     - 0.95 kOhm
   * - drivers
     - drivers_block (non-overlap, least to most)
     - 2.72 to 2.94 ns
     - 2.34 to 2.47 ns
     - 2.15 to 2.32 ns
     - 2.70 to 2.83 ns
   * - delay
     - delay_block (code 15 delay; step, least to most) [4]
     - 38.6 ns; 1.19 to 3.03 ns
     - 35.0 ns; 1.67 to 2.61 ns
     - 27.1 ns; 1.19 to 1.71 ns
     - 44.3 ns; 1.72 to 3.66 ns
   * - ota, intcap
     - ota_block (DC gain, C_int) [2]
     - 61.1 dB, 16.23 pF
     - 60.0 dB, 16.23 pF
     - 61.4 dB, 14.37 pF
     - 60.7 dB, 18.19 pF
   * - ota, gm
     - stability (OTA differential, OTA CM, gm CMFB margins) [3]
     - 85.0, 93.8, 96.4 deg
     - 88.1, 92.5, 92.5 deg
     - 85.4, 92.4, 94.5 deg
     - 87.0, 88.7, 87.3 deg
   * - dac
     - dac (smaller span end, input-referred, limit at least 5 mV)
     - 5.66 mV
     - 6.95 mV
     - 6.32 mV
     - 5.89 mV
   * - comparator
     - comparator (average current at one strobe a window, limit 1 uA; charge per
       decision as uA at a 1 MHz strobe) [3]
     - 0.033 uA; 0.40 uA
     - 0.113 uA; 1.88 uA
     - 0.043 uA; 0.66 uA
     - 0.115 uA; 1.93 uA
   * - whole signal path
     - noise (input-referred, limit 15 uV)
     - 12.09 uV
     - 14.72 uV
     - 11.47 uV
     - 13.24 uV
   * - gm, ota
     - headroom (least vds - vdsat over input common modes of 1.25, 1.30 and 1.35 V) [3]
     - 106.5 mV
     - 31.8 mV
     - 105.1 mV
     - 118.5 mV

Cases traced
------------

- bias, slow and cold with typical passives: the start-up bench gave no 1% settling time
  after its 1 us ramp. The bias was not slow. The current through the bench's sense source
  alternated from step to step under the trapezoidal rule (14% at 2 us) while the devices'
  own currents had settled, and the measure took the last crossing of the band in either
  direction. The bench now integrates with Gear's rule (``doc/failures.rst``).
- gm, fast and hot at 1.7 V: at 1.35 V input common mode the transconductor's input pair
  left saturation by 15.4 mV (it had 25.0 mV at 1.25 and 1.30 V). Its sources follow the
  input to 0.82 V while its drains sat at vxref (0.88 V). The CMFB now holds the outputs 50
  to 70 mV above vxref, and the least margin there is 31.8 mV.
- comparator: the charge per decision scaled to a strobe every 1 us read 1.9 uA at ff,
  over the plan's 1 uA budget. The budget is averaged at one strobe a window, as the logic
  strobes, and that figure is at most 0.115 uA at these crossings. The comparator bench
  prints it at every corner (row ``comparator_current``).

Input common mode and the gain
------------------------------

The gain bench was run once at tt with the pins at each end of the input common-mode
range, after the CMFB change (``signoff sim`` with a copy of the bench that sets the
fixture's common mode, kept outside the repository, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Input common mode
     - 1 MHz gain
     - 50 kHz gain
     - Ratio
   * - 1.25 V
     - 39.674 V/V
     - 39.687 V/V
     - 1.0003
   * - 1.30 V
     - 39.642 V/V
     - 39.592 V/V
     - 0.99873
   * - 1.35 V
     - 39.565 V/V
     - 39.520 V/V
     - 0.99885

The transconductor's CMFB hold in a 50 kHz park
-----------------------------------------------

While the commutator is parked the transconductor's CMFB gate is held on about 0.47 pF
behind the hold switch and two lvt diodes. A 50 kHz park lasts 20 us. A deck of bias, gm,
commutator, OTA and intcap from the extraction, with ideal window timing at 50 kHz and
typical passives, was run at ff, 70 C after the CMFB change (outside the repository,
2026-12-25).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.9 V, 70 C
     - ff, 1.7 V, 70 C
   * - held gate's droop over one park
     - 1.88 mV (1.8 to 2.8 mV in three mismatch samples)
     - 0.82 mV
   * - transconductor's output common mode at the next window's start, against settled
     - 36.6 mV low
     - 17.9 mV low

While parked the sense pair runs open loop and fy falls 80 to 160 mV below the held gate,
which is what the diodes leak across. An extra 50 pA drawn from the gate during the park
moved the next 50 kHz reading by at most 46 uV at the output per mV of droop, so the
droop moves a reading by about 90 uV of the 0.79 V full scale, 0.01%. The hold was left
as it is.
