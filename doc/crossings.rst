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
which read device operating points, on the schematics, whose DC is the same).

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
     - startup (1% settling after the supply's 90%, limit 20 us)
     - **no figure**: after the 1 us ramp the DAC bias reaches 0.918 uA in 2 us and
       creeps to 0.939 uA by 37.5 us, so it never comes within 1% of its 35 to 40 us
       average; 4.24 us after the 100 us ramp
     - 3.03 us
     - 3.72 us
     - 3.64 us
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
     - delay_block (code 15 delay; step, least to most)
     - 36.4 ns; 0.99 to 2.84 ns
     - 32.3 ns; 1.41 to 2.15 ns
     - 30.5 ns; 0.94 to 2.16 ns
     - 39.9 ns; 1.54 to 3.15 ns
   * - ota, intcap
     - ota_block (DC gain, C_int) [2]
     - 61.1 dB, 16.23 pF
     - 60.0 dB, 16.23 pF
     - 61.4 dB, 14.37 pF
     - 60.7 dB, 18.19 pF
   * - ota, gm
     - stability (OTA differential, OTA CM, gm CMFB margins) [2]
     - 85.3, 94.0, 93.6 deg
     - 89.1, 91.0, 90.2 deg
     - 85.6, 92.6, 93.3 deg
     - 87.1, 88.9, 87.9 deg
   * - dac
     - dac (smaller span end, input-referred, limit at least 5 mV)
     - 5.66 mV
     - 6.95 mV
     - 6.32 mV
     - 5.89 mV
   * - comparator
     - comparator (decision time; charge per decision as uA at a 1 MHz strobe)
     - 83.9 ns; 0.41 uA
     - 55.4 ns; 1.88 uA
     - 74.6 ns; 0.66 uA
     - 55.6 ns; 1.94 uA
   * - whole signal path
     - noise (input-referred, limit 15 uV)
     - 12.09 uV
     - 14.72 uV
     - 11.47 uV
     - 13.24 uV
   * - gm, ota
     - headroom (least vds - vdsat; the same at 1.35 V input common mode) [2]
     - 101.8 mV; 57.8 mV
     - 25.0 mV; **-15.4 mV**
     - 104.5 mV; 102.8 mV
     - 115.5 mV; 71.3 mV

Open cases, on ``signoff/pending``:

- bias, slow and cold with typical passives: the start-up bench's fast ramp gives no
  1% settling time within its 40 us run (above). Not traced yet; the locked ss_cold
  corner, with high passives, settles in 2.9 to 4.2 us.
- gm or ota, fast and hot at 1.7 V: at the top of the input common-mode range (1.35 V) a
  device of the transconductor or the OTA leaves saturation by 15 mV (the headroom bench's margin
  is negative). Not traced yet.
- comparator, fast corners: the charge per decision, scaled to a strobe every 1 us,
  is 1.9 uA, over the architecture's 1 uA budget for the comparator. The logic strobes
  once a window (every 17 us at 1 MHz), which is 0.11 uA; the budget's basis is not yet
  settled.
