.. ==============================================================================
.. crossings.rst    Block benches at the off-corner crossings
.. ==============================================================================

===========================
Block benches at crossings
===========================

1. Method
=========

Each block's bench ran once, without mismatch, at six corners that cross
the limits' three the other ways. All figures are schematic simulations.
The following command made them, outside CI.

.. code-block:: none

   make crossings

The corners are ss at 1.05 V and 85 C (ss_hot), ff at 1.35 V and -20 C
(ff_cold), ff at 1.05 V and 85 C (ff_low), ss at 1.35 V and -20 C
(ss_high), and the slow and fast transistor corners with rhigh and MIM at
the opposite corner (ss_passive, ff_passive), as ``sweeps/crossings.toml``
defines them.

2. Results
==========

The table gives each row's range over the six corners. Two rows miss.

.. list-table::
   :header-rows: 1
   :widths: 30 20 26 24

   * - Row
     - Limit
     - Range over the six corners
     - Status
   * - Dead time (clkgen)
     - at least 2 ns
     - 1.98 to 4.43 ns
     - missed at ff_cold
   * - Narrowest phase pulse (clkgen)
     - at least 40 ns
     - 45.1 to 47.8 ns
     - met
   * - Lost, double and held toggles (clkgen)
     - 0
     - 0
     - met
   * - Level shifter kick (lvlshift)
     - at most 200 mV
     - 91 to 136 mV
     - met
   * - Level shifter wells (lvlshift)
     - at most 0.3 V
     - 0.09 to 0.14 V
     - met
   * - First-stage wells (doubler1)
     - at most 0.3 V
     - 0.139 to 0.324 V
     - missed at ss_high
   * - Second-stage wells, open circuit (doubler2)
     - at most 0.3 V
     - 0.09 to 0.25 V
     - met
   * - Second-stage gain (doubler2)
     - at least 1.85
     - 1.926 to 1.957
     - met
   * - First-stage NMOS switch (doubler1)
     - at most 100 ohm
     - 12.5 to 48.0 ohm
     - met
   * - Comparator offset, no mismatch (sense)
     - within 15 mV
     - -0.13 to 0.84 mV
     - met

Neither miss is mended yet, and both are listed in ``signoff/pending``
under the key ``crossings``.
