ActiveNdrSlices user guide
==========================

ActiveNdrSlices is a kit of clocked MOBILE logic cells for IHP SG13G2. A gate is two MOS-BJT-NDR
elements in series on a clocked supply VS, with input NMOS branches beside one element. The cells
are slices on one template (see :doc:`slice_template`), drawn by ``acslice``, a C++17 generator,
and signed off by ``signoff run signoff/acslice.toml``.

.. toctree::
   :maxdepth: 1

   slice_template
   operating_point
   operating_point_study
   mobile_inv
   mobile_gates
   inv_chain
   transient_model
   design_review

The NDR element
---------------

acs_ndr_1 is one MOS-BJT-NDR element, after "Logic Circuit Design Based on Series-Connected
CMOS-NDR Circuit", section II, with SG13G2 devices:

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Drain or collector
     - Gate or base
     - Source or emitter
     - Size
   * - MN1
     - sg13_hv_nmos (thick oxide), diode
     - VGGD
     - VGGD
     - B (internal base node)
     - W 0.3 um, L 2.0 um
   * - MN2
     - sg13_lv_nmos
     - B
     - A
     - K
     - W 0.3 um, L 0.13 um
   * - Q1
     - npn13G2
     - A
     - B
     - K
     - Nx = 1

Every bulk and the npn13G2 substrate node are VSS. MN1 has a thick gate oxide because the bias
lines sit above the 1.32 V limit of a thin gate. The sizes and the bias that the element is
characterised at are given in :doc:`operating_point`.

.. list-table:: Ports of acs_ndr_1
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - A
     - Metal2
     - anode
   * - K
     - Metal2
     - cathode
   * - VGGD
     - Metal3 track
     - bias of this element
   * - VGGL
     - Metal3 track
     - passes through, for the load elements of a row
   * - VS
     - Metal5 track
     - passes through, the row's clocked supply
   * - VDD, VSS
     - Metal1 rails
     - supplies; VSS also ties the substrate

The cell is 8.64 um wide (18 width units) and 7.56 um high. How MN1 and its ThickGateOx are
drawn is in :doc:`slice_template`.

Building the cells
------------------

Run ``make`` in the project's root. It builds ``acslice`` with CMake, has KLayout freeze the kit's
npn13G2 PCell into ``build/devices/npn13G2_nx1.gds``, and draws every cell into ``build/gds`` with
its views in ``build/cells``. ``make views`` copies those views into ``cells/``, where they are
committed; the sign-off's rebuilt check fails while the two differ.

To draw one element by hand::

    build/cmake/acslice ndr --wn1 0.3 --wn2 0.3 --nx 1 -o build/ndr.gds

.. list-table:: Options of ``acslice ndr``
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--wn1``, ``--ln1``
     - width and length of MN1, in um
     - 0.3, 2.0
   * - ``--mn1-oxide``
     - gate oxide of MN1: ``thick`` (sg13_hv_nmos under ThickGateOx) or ``thin`` (sg13_lv_nmos)
     - thick
   * - ``--wn2``, ``--ln2``
     - width and length of MN2, in um
     - 0.3, 0.13
   * - ``--nx``
     - npn13G2 emitter count
     - 1
   * - ``--name``
     - cell name: ``acs_`` followed by lower-case letters, digits and ``_``
     - acs_ndr_NX, or acs_ndr_NX_array
   * - ``-o``
     - the GDS file to write
     - required
   * - ``--views``
     - folder for the CDL, LEF, Verilog and layer report
     - the GDS file's folder
   * - ``--kit``
     - process kit; only ihp-sg13g2
     - ihp-sg13g2
   * - ``--rules``, ``--devices``
     - rule table and device-cell folder
     - tech/sg13g2.rules, build/devices

Sizes are plain decimals in micrometres on the 0.005 um grid, such as ``0.3``. A unit, a sign,
an exponent, a hex number or a space is refused. Each size must lie in its range below, and
``acslice`` stops with a message naming the limit otherwise.

.. list-table:: Size limits of the element
   :header-rows: 1
   :widths: 12 16 22 50

   * - Size
     - Least
     - Greatest
     - Set by
   * - MN1 W
     - 0.3 um
     - 40 um, and no wider than MN2
     - a contact and its Activ enclosure (Cnt.a, Cnt.c) at the least; the widest element run
       through drc and lvs at the greatest; the shared diffusion is drawn at the width of MN2
   * - MN1 L, thick oxide
     - 0.45 um
     - 2.215 um
     - Gat.a3 at the least; at the greatest, MN2's source row above it, with MN2 at 0.13 um, keeps
       its Metal1 M1.b from the npn13G2 collector strap
   * - MN1 L, thin oxide
     - 0.36 um
     - 2.765 um
     - its gate contact below the base strap at the least; as for thick oxide at the greatest
   * - MN2 W
     - 0.3 um
     - 40 um
     - as MN1
   * - MN2 L
     - 0.13 um
     - 0.345 um beside a 2.0 um thick-oxide MN1, 1.46 um beside a 1.4 um thin-oxide MN1
     - Gat.a at the least; its source row's Metal1 kept M1.b from the npn13G2 collector strap at
       the greatest, so MN1 and MN2 share one length budget
   * - Nx
     - 1
     - 1
     - only Nx = 1 is drawn on the template so far

A value past 2147483.645 um does not fit the generator's coordinates (32-bit nanometres) and is
refused as too large. ``make size-limits`` draws an element at each end of these ranges (the
least sizes, each greatest length, the greatest widths, an MN2 wider than MN1, and the greatest
widths and lengths mixed, with thick oxide and, for the least sizes, the longest MN1 and the mixed
case, with thin oxide) and runs the sign-off's drc and lvs checks on them. It is not part of ``make test``, so
run it when you change the generator. ``make test`` signs off the default sizes only.

``acslice array ndr --rows "N MX/MX N" ...`` draws an abutment array of the element: rows are
separated by ``/``, ``N`` places a slice as drawn and ``MX`` mirrors it left to right, and every
other row is flipped upside down.

To draw the MOBILE inverter, acs_mobile_inv_1, run::

    build/cmake/acslice mobile_inv -o build/inv.gds

It takes ``--name``, ``-o`` and the common options above, and writes the same set of files as
``acslice ndr``. Its sizes are fixed in ``src/cells/mobile.hpp`` and are not options, so a size
option is refused. Its Verilog view is a clock-phase model: Y is 0 while VS is low, takes !A as VS
rises, and goes to X when A rises while VS is high or when VS stays high longer than the retention
time (the ``RETENTION_NS`` parameter, 10 us). A falling input keeps the stored level, since in
four-phase clocking the previous phase returns to zero while this one holds. The circuit, its
operating point and its figures are in :doc:`mobile_inv`.

To draw the XOR2 and the inverted majority gate, run::

    build/cmake/acslice mobile_xor2 -o build/xor2.gds
    build/cmake/acslice mobile_nmaj3 -o build/nmaj3.gds

They take the same options as ``acslice mobile_inv`` and write the same set of files. Their input
sizes can be given as options for trials, and the defaults are in ``src/cells/mobile.hpp``. The
gates are described in :doc:`mobile_gates`.

An array can mix the cells. Besides ``N`` and ``MX``, which place the array's own kind, a row
can name a slice as ``ndr``, ``inv``, ``xor2`` or ``nmaj3``, each also with ``:MX``. Every row must hold as many slices
as the first and be as wide. In ``acslice array mobile_inv --rows "inv ndr:MX/ndr inv:MX" ...``
the pins of an inverter slot are ``A_ROW_COLUMN`` and ``Y_ROW_COLUMN``, those of an element slot
``A_ROW_COLUMN`` and ``K_ROW_COLUMN``, and ``VGGD_ROW``, ``VGGL_ROW`` and ``VS_ROW`` are shared
along a row.

The cell name becomes a SPICE, LEF, Verilog and GDS name. The ``acs_`` prefix keeps it clear of
every keyword of those formats and of the kit's device names, and lower case keeps two names
apart in SPICE, which ignores case.

Anything wrong on the command line (an option, a size, a name, a row list or an unknown kit)
stops ``acslice`` with a message and exit code 2 before anything is written. A file that can't be
read or written gives exit code 1. ``acslice`` writes its files as one set. Each goes first to a
temporary beside it (``FILE.part``), and only once every one is written does ``acslice`` put them
in place, moving each earlier file aside (``FILE.old.part``) until the whole set is in place. A
failure at any step therefore leaves the set of an earlier run as it was, and the temporaries are
removed. A folder that stands where an output should go stops the run before anything moves. Files
ending in ``.part`` are ``acslice``'s own, and a stale one is replaced, never followed. Two runs
that write the same files at the same time are not guarded against.

The CDL is written from the circuit description, never extracted from the layout. The layer report
(``CELL.layers``) gives the polygon count and area of each layer of the top cell, which the tests
compare with what gdstk reads back. Every generated file begins with a line naming its generator,
and so does the npn13G2 box list that ``scripts/npn13g2.py`` writes beside the device cell. The
readers skip those comment lines.

Sign-off
--------

``make test`` runs the unit tests, the read-back and command-line tests and then
``signoff run signoff/acslice.toml``. Only a last line of ``SIGNOFF PASS`` is signed off. While
items of the specification are still open, the run ends in ``SIGNOFF OPEN`` and every open item
stands in ``signoff/pending`` with its reason. Rows with the prefix ``planned:`` name the cells,
bench rows, faults and blocks of the specification that are not built yet.

.. list-table:: What the sign-off judges for the four cells and their arrays
   :header-rows: 1

   * - Check
     - Status
   * - drc, lvs, pex, lef, original, rebuilt
     - run on all eight cells
   * - logic
     - acs_mobile_inv_1, acs_mobile_xor2_1 and acs_mobile_nmaj3_1 against their Verilog models at
       typ, slow and fast, with the bias, levels and vectors of :doc:`mobile_inv` and
       :doc:`mobile_gates`. The XOR2 and the inverted majority gate fail it, and stand in
       ``signoff/pending`` with the reason. The ``ndr_iv`` bench stands in for acs_ndr_1,
       ``ndr_array_iv`` for its array, and ``inv_array``, ``xor2_array`` and ``nmaj3_array`` for the
       gates' arrays, since none of them has a logic function. After the run, ``make test``
       compares signoff logic's verdict and levels for acs_mobile_inv_1 with the project's
       ``inv_logic`` bench
   * - spec
     - the rows of :doc:`operating_point`, :doc:`mobile_inv`, :doc:`mobile_gates` and
       :doc:`inv_chain`, at typ, slow and fast, on the extracted netlists
   * - faults
     - ``npn_base_dropped`` (lvs of acs_ndr_1 must fail), ``slice_pitch_shifted``,
       ``slice_pitch_narrowed`` and ``row_pitch_narrowed`` (drc of an array must fail),
       ``npn_emitters_swapped`` (logic of acs_mobile_inv_1 must fail) and
       ``xor2_driver_input_halved_swing`` (the XOR2's ``xor2_y_low`` row must fail) are caught; a
       pitch one grid step short brings two slices' ThickGateOx closer than TGO.e. Four stand in
       ``signoff/pending`` as listed misses with their reasons: ``row_pitch_widened``,
       ``mn2_widened``, whose window row already misses at fast without the fault,
       ``vggl_vggd_swapped``, which changes nothing while both bias lines are at 1.6 V, and
       ``xor2_driver_input_halved``, whose logic check already fails without the fault

``make drc`` and ``make lvs`` run one check while you work.
