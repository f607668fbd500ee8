CI budget
=========

CI runs ``bash .ci/run``, which installs what the flow uses and then runs ``make test``. It must end within
60 minutes on a machine that may have only two cores. The table gives the time of each make target, run one
after the other in a fresh clone with an empty HOME on an 8-core machine, each target after the ones above
it, so every row counts only its own work. CPU-minutes are user plus system time.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Target
     - Wall (s)
     - CPU-minutes
     - Main cost
   * - setup
     - 13.2
     - 0.37
     - uv creating both environments and fetching their packages
   * - netlists
     - 0.2
     - 0.00
     - one xschem run
   * - gds
     - 36.5
     - 0.63
     - importing gdsfactory and ihp-gdsfactory, which takes most of the time
   * - lef
     - 0.4
     - 0.01
     - one KLayout script
   * - extract
     - 2.3
     - 0.06
     - signoff extract of js_ecrl_xor2 and sg13g2_xor2_1
   * - lib
     - 0.0
     - 0.00
     - nothing yet
   * - unit
     - 58.2
     - 0.99
     - the template tests, which build a slice, and the Verilog and LEF tests
   * - signoff
     - 15.1
     - 0.55
     - the kit's KLayout DRC of js_ecrl_xor2

The whole of ``.ci/run`` on a fresh clone, with an empty HOME, took 133 s of wall time on this 8-core machine
(149 s user and 15 s system time), of which ``make test`` took 123 s. Two cores would not lengthen it much,
because the targets above run one at a time.
