==============================
koupresetpll design failures
==============================

Each design failure met while the blocks and the loop were brought up is kept
here with its cause and its fix, so that the same mistake is not made twice.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Cause
     - Fix
