Drawn loop core
===============

The loop core (amplifier, driver, limiter and pass array) is drawn as five
Magic Tcl scripts in ``layout/``, one for each leaf and one for the parent
``ldo_core`` that places the four leaves and wires them with straight metal.
``make layout`` builds them into ``build/layout/`` from source; ``make
extract`` writes the flat extraction that the benches simulate. Devices come
from the kit's own Magic generators (``sky130_fd_pr__nfet_g5v0d10v5``,
``pfet_g5v0d10v5``, ``res_high_po_0p35``, ``res_high_po_1p41``,
``cap_mim_m3_1``).

The five scripts share one file of drawing primitives, ``layout/draw.tcl``.
The parent reads the position of every child pin it wires from the port
label of the placed child, so a leaf can move a pin without a change to the
parent, which holds only the floorplan, the track heights and the column
positions.

.. image:: ldo_core_layout.png
   :width: 320

The picture is from the layout (``build/layout/ldo_core.gds``), made by
``make layout-png`` with ``doc/gen/layout_png.py``: limiter at the bottom,
amplifier with its 300 pF compensation array above it, the driver on the
amplifier output at the top left, the pass array at the top right.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Matching drawn
   * - ldo_pass
     - 88.6 x 100.8
     - 8,931
     - 240 fingers of 20/0.5 um and the mirror finger in four rows of 61
       slots; the mirror in the middle of row 1 between two dummies
   * - ldo_driver
     - 222.2 x 105.3
     - 23,398
     - level-shift source and sink each two bias fingers in series on one
       diffusion; the LSENSE and PASS_OFF pull-downs of the driver gate
       (M13, M41) one two-finger device; R_ls in 28 straight segments; C_ls
       four MIM units; the
       anti-windup reference R3 in 22 segments; the overshoot detector's
       pair (25/8 and 20/8) and mirror (10/10) side by side, its devices
       drawn together at the gap between the PMOS and NMOS groups
   * - ldo_ota
     - 494.7 x 425.7
     - 210,594
     - pair (60/6) and load common-centroid A B B A with dummy gates at both
       ends; tail of eight bias units side by side; R_z in 35 segments of
       30 um side by side; C_c 165 MIM units of 30 x 30 um
   * - ldo_limiter
     - 470 x 278
     - 130,694
     - six bank units and the reference unit MB0 interdigitated in fifteen
       rows, point-symmetric about MB0, a dummy at each row's outer end; the
       4.8 Mohm reference resistor as 100 strips side by side
   * - ldo_core
     - 517.2 x 942.3
     - 487,350
     - the four leaves, VIN and VOUT buses on metal3 to metal5

Areas are the ``CELL.area_um2`` figures of ``signoff run
signoff/ldo_core.toml`` in the CI run named in the README.

Metal drop
----------

At 20 mA, from the sheet resistances (metal3 and metal4 0.047, metal5
0.029 ohm/sq; the three layers in parallel 0.013 ohm/sq) and the drawn
buses: the VIN bus adds 0.02 mV, the VOUT bus about 0.5 mV (0.9 mV if all
the current entered at its far end), and the pass cell's own straps and
combs 0.9 mV, about 1.4 mV in all (5 mV at 75 mA). The extraction that the
benches simulate holds capacitance only, so this drop is not in the dropout
figure; it is 0.5 % of the 300 mV budget.

Checks
------

``signoff run signoff/ldo_core.toml`` runs the kit's KLayout DRC deck and
Magic's full rules on each of the five cells, LVS of each against its
schematic (``build/netlist/CELL.spice``), the capacitance extraction, and the
row ``core_pass_current`` on the extracted parent: the pass current through
the core's pins with 0.3 V from VIN to VOUT and the pass gate 1.46 V below
VIN, as at the 2.06 V dropout point. Antenna and density rules are not run.
The planted layout fault ``core_inputs_swapped`` (the VREF and FB tracks on
the amplifier's edge exchanged) is caught by LVS.

Extraction for simulation
-------------------------

``layout/extract.tcl`` extracts the flattened parent with capacitance to
substrate and between nets (no wire resistance) and merges equal parallel
fingers (``ext2spice merge conservative``), carrying each merged count into
``mult`` so that the kit's mismatch model sees the real device count. An
unmerged extraction holds the same circuit as one device per finger and made
the dropout bench run in 61 s instead of 9.5 s. ``signoff/ldo.toml`` names
this file as the extraction of ``ldo_core``; signoff holds it to the
schematic and to at least half of its own extraction's capacitance.

Largest extracted loads on the loop's nodes, summed from the extraction of
the CI run of 82f296b: the amplifier output (GATE) carries 25 fF to ground
and 225 fF across C_ls, which C_ls (4.6 pF) already bridges; PG carries
0.41 pF to VIN and 0.25 pF to VOUT from the strap crossings, beside the gate
capacitance of the array; FB carries 109 fF in all, 31 fF of it to ground.
