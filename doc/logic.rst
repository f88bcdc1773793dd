.. ==============================================================================
.. logic.rst    Power-good logic of the charge pump
.. ==============================================================================

=========================
Power-good logic
=========================

1. Design
=========

``pump_ctrl`` watches the comparator's decisions and tells the SoC whether
the pump holds its output. It is synthesisable SystemVerilog in
``rtl/pump_ctrl.sv`` and takes no part in the regulation loop.

Each clock edge is one transfer slot, as in the clock generator, and the
level of ``run`` at an edge decides that slot's transfer. The logic works
at the rising edge with a two-slot count. A negative-edge flop holds the
falling slot's decision, and the rising edge counts that slot first and its
own slot second. The state is a 7-bit count of running transfers since the
last skip, which stops at 64, a flag set by the first skip, the registered
``pgood``, the falling-slot flop and two flops that synchronise the release
of ``en``. These are 12 flops in all.

The pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz pump clock
   * - en
     - input
     - enable, active high, and asynchronous clear while low
   * - run
     - input
     - comparator decision, high when the next transfer runs
   * - pgood
     - output
     - high while the pump regulates

2. Operation
============

After ``en`` rises, the logic stays cleared until the second rising edge of
``clk`` that sees it high. The falling edge that follows is the first slot
that counts. ``pgood`` rises at the rising edge after the first counted
skip, that is the first counted slot with ``run`` low. It falls at the
rising edge after the pump has run 64 transfers in a row with no skip, and
a later skip raises it again. A skip in the 63rd slot keeps ``pgood`` high.

``pgood`` is updated only at rising edges, so it lags a slot by up to one
clock period. When the 64th running transfer falls in the falling slot and
the rising slot skips, ``pgood`` is low for one clock period and then rises
again.

``en`` low clears every flop at once, and ``pgood`` is low within the same
slot. The release passes two flops because ``en`` may come from another
clock domain.

3. Verification
===============

The self-checking bench compares the RTL in Icarus with a reference model
in Python, ``rtl/pump_ctrl_model.py``. The model keeps the decisions since
enable as a list and judges ``pgood`` from it, with no counter. Its vectors
hold directed sequences and 20,000 random slots from a fixed seed. The
directed sequences place skips 62 to 66 running transfers apart in both
slot parities, vary the gap between skips, let ``en`` fall at every slot of
a whole start-up, overload and recovery, and raise ``en`` at both clock
phases with a skip at each of the first eight slots. The bench compares
``pgood`` 5 ns before each edge, in 26,190 slots.

The reset test starts ``en`` unknown, drives it low for ten clock periods
and releases it, with ``run`` random. It counts every slot in which
``pgood`` is x or z, from 5 ns after ``en`` falls.

The following table gives the results of the command ``logic``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit of the specification
   * - Failed checks (``failures``)
     - 0
     - 0
   * - Unknown outputs after reset (``unknown_outputs``)
     - 0
     - 0

The planted fault ``logic_limit_63`` sets the count's limit to 63. The
bench then reports 74 failed checks.

4. Implementation
=================

``flow/run.sh`` takes the RTL through the stock OpenROAD flow on
ihp-sg13g2 into ``build/flow``. The flow repairs and times the slow and
fast corners together, with a hold margin of 0.1 ns, 0.2 ns of clock
uncertainty and a derate of 5% on every delay, early and late. The core is
60 um square in a 95 um die, since the stock power grid needs at least
54 um for its pair of TopMetal1 straps. The routed block holds 66 cells
and 1,185 um2 of them.

The comparator sets ``run`` 20 to 25 ns after either clock edge, which the
constraints give as its input delay at both edges. Setup is therefore
limited by the half period between a rising edge and the falling-edge flop.

The kit's Liberty is characterised at 1.08 V and 125 C for the slow corner
and at 1.32 V and −40 C for the fast corner, not at the pump's supply of
1.05 to 1.35 V. The slack in the following table is that of the Liberty
corners, after detailed routing and extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Worst
   * - Setup slack (ns)
     - 23.44
     - 24.24
     - 23.44
   * - Hold slack (ns)
     - 0.519
     - 0.088
     - 0.088

The violations figure adds the detailed router's final count, the antenna
violations after routing and the items of the kit's KLayout deck on the
final GDS. It is 0. The deck also flags 15 global density and fill
coverage rules over the whole die, which are left out, because the chip's
own fill decides them.

5. Co-simulation
================

In the whole-pump decks the logic runs in Icarus through ngspice's
``d_cosim`` model with ``simulation="ivlng"``. The image is built with the
following command.

.. code-block:: none

   iverilog -g2012 -o build/logic/pump_ctrl.vvp rtl/pump_ctrl.sv

The input vector is ``[clk en run]`` and the output vector ``[pgood]``, in
the order of the module's ports. The input bridges need ``in_low`` equal to
``in_high``. With a gap between them, a sample that falls inside the gap
passes an unknown level, and Icarus takes both 0 to x and x to 1 as rising
edges, so the count runs ahead.

The start-up bench prints ``pgood_rise_us``, the time from enable to the
rise of ``pgood``, and ``pgood_drop_ns``, the time from the fall of ``en``
at 14 us to the fall of ``pgood``. The extracted tt run of ``signoff run
signoff/pump.toml`` gives 3.82 us and 3.2 ns. Each deck sets the control
variable xtrtol to 7, because ngspice otherwise lowers trtol to 1 for any
deck with an XSPICE device (design failures, note 27).
