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
     - 14.8
     - 0.41
     - uv creating both environments and fetching their packages
   * - netlists
     - 1.2
     - 0.02
     - five xschem runs
   * - gds
     - 38.4
     - 0.67
     - one run of the layout environment for all five slices, most of it in loading gdsfactory
   * - lef
     - 2.2
     - 0.04
     - five KLayout scripts
   * - extract
     - 2.2
     - 0.11
     - signoff extract of the five slices and sg13g2_xor2_1
   * - lib
     - 0.0
     - 0.00
     - nothing yet
   * - unit
     - 128.5
     - 2.18
     - one build of every slice shared by the tests, the well and isolation checks, and the Verilog tests
   * - signoff
     - 70.5
     - 1.68
     - the kit's KLayout DRC of five slices, and the bias_short fault, which repeats lvs in a copy

The whole of ``.ci/run`` on a fresh clone of the commit that added the five central slices, with an empty
HOME, took 433 s of wall time on this 8-core machine (459 s user and 25 s system time), of which ``make test``
took 426 s. The layout and the tests have since been changed to draw the slices once for each run, which the
table above measures. Two cores would not lengthen it much, because the targets run one at a time and only
signoff's checks use more than one core.
