Regulator core layout
=====================

The regulator core (ldo_core) is not drawn yet. It will be drawn in Magic from
the kit's device generators by layout/core.tcl, and judged on its own in a
sign-off configuration of kind analog (DRC, LVS and the extracted netlist).
Once it passes, the locked margin and rejection rows switch to the extracted
core.

The placement follows the matching and headroom needs of the schematic: the
input pair as a common-centroid quad with dummies, the folding sinks and
cascode loads interdigitated, the pass device as a multi-finger array between
the VRECT and VOUT straps, and Cc as cap_cmim units of at most 30 x 30 um. The
feedback divider's five units are placed in common centroid.

Two rules of the kit are measured by a project script on the drawn core, in
addition to the kit's own deck, and a violation fails CI:

.. list-table::
   :header-rows: 1

   * - Rule
     - Requirement
   * - LU.b
     - every part of an N+ area outside a well lies within 20 um of a
       substrate tie
   * - wide Metal1
     - 0.22 um of space beside a line wider than 0.3 um over a run above 1 um
   * - wide Metal2 to Metal5
     - 0.24 um beside a line wider than 0.39 um over a run above 1 um, and
       0.6 um where both width and run pass 10 um
   * - wide TopMetal2
     - 5 um beside a line wider than 5 um over a run above 50 um
