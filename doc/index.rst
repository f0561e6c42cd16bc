ActiveNdrSlices user guide
==========================

ActiveNdrSlices is a kit of clocked MOBILE logic cells for IHP SG13G2. A gate is two MOS-BJT-NDR
elements in series on a clocked supply VS, with input NMOS branches beside one element. The cells
are slices on one template (see :doc:`slice_template`), drawn by ``acslice``, a C++17 generator,
and signed off by ``signoff run signoff/acslice.toml``.

.. toctree::
   :maxdepth: 1

   slice_template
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
     - sg13_lv_nmos, diode
     - VGGD
     - VGGD
     - B (internal base node)
     - W 0.3 um, L 1.0 um
   * - MN2
     - sg13_lv_nmos
     - B
     - A
     - K
     - W 1.0 um, L 0.13 um
   * - Q1
     - npn13G2
     - A
     - B
     - K
     - Nx = 1

Every bulk and the npn13G2 substrate node are VSS. The sizes are the first-look point of the
architecture; the operating point, and the final sizes, come with the ``ndr_iv`` bench.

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

The cell is 9.12 um wide (19 width units) and 7.56 um high.

Building the cells
------------------

Run ``make`` in the project's root. It builds ``acslice`` with CMake, has KLayout freeze the kit's
npn13G2 PCell into ``build/devices/npn13G2_nx1.gds``, and draws every cell into ``build/gds`` with
its views in ``build/cells``. ``make views`` copies those views into ``cells/``, where they are
committed; the sign-off's rebuilt check fails while the two differ.

To draw one element by hand::

    build/cmake/acslice ndr --wn1 0.3 --wn2 1 --nx 1 -o build/ndr.gds

.. list-table:: Options of ``acslice ndr``
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--wn1``, ``--ln1``
     - width and length of MN1, in um
     - 0.3, 1.0
   * - ``--wn2``, ``--ln2``
     - width and length of MN2, in um
     - 1.0, 0.13
   * - ``--nx``
     - npn13G2 emitter count; only 1 is drawn so far
     - 1
   * - ``--name``
     - cell name
     - acs_ndr_NX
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

MN1 may be from 0.36 um to 1.435 um long, and no wider than MN2; outside those limits the MOS
column does not fit beside the npn13G2 and ``acslice`` stops with a message. Only the default
sizes are signed off. Other sizes are drawn by the same code; a few were run once through the
kit's DRC deck by hand while the generator was written, and that run is not repeated by the tests.

``acslice array ndr --rows "N MX/MX N" ...`` draws an abutment array of the element: rows are
separated by ``/``, ``N`` places a slice as drawn and ``MX`` mirrors it left to right, and every
other row is flipped upside down. A bad option, a size the template can't hold, an unknown kit or
an unwritable file stops ``acslice`` with a message and exit code 1 or 2, and it then leaves no
file behind.

The CDL is written from the circuit description, never extracted from the layout. The layer report
(``CELL.layers``) gives the polygon count and area of each layer of the top cell, which the tests
compare with what gdstk reads back.

Sign-off
--------

``make test`` runs the unit tests, the read-back and command-line tests and then
``signoff run signoff/acslice.toml``. Only a last line of ``SIGNOFF PASS`` is signed off. While
items of the specification are still open, the run ends in ``SIGNOFF OPEN`` and every open item
stands in ``signoff/pending`` with its reason. Rows with the prefix ``planned:`` name the cells,
bench rows, faults and blocks of the specification that are not built yet.

.. list-table:: What the sign-off judges for acs_ndr_1 and its array
   :header-rows: 1

   * - Check
     - Status
   * - drc, lvs, pex, lef, original, rebuilt
     - run on both cells
   * - logic
     - open: the ``ndr_iv`` bench stands in for logic and is not written yet
   * - faults
     - ``npn_base_dropped`` (lvs of acs_ndr_1 must fail) and ``slice_pitch_shifted`` (drc of the
       array must fail)

``make drc`` and ``make lvs`` run one check while you work.
