Design failures
===============

Each failure met while designing, with its cause and its fix. The newest is last.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - A second ``tran`` in one ngspice run left the Icarus co-simulation with no ports
       (``mismatched XSPICE/co-simulator input counts: 2/0``) and the logic silent.
     - The Icarus library behind ``d_cosim`` cannot be started twice in one process.
     - Every deck that runs the logic holds exactly one transient. Trim searches that need
       several runs (gain, phase) are command benches that start one ngspice per run.
