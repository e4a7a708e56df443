Setup and hold groups with when in OpenSTA
==========================================

sdfxtp_1 carries one setup_rising and one hold_rising group on D with ``when "!SCE"``, one pair on SCD with ``when "SCE"``, and two pairs on SCE with ``when "D&!SCD"`` and ``when "!D&SCD"``. The results below show which of these groups OpenSTA 3.1.0 applies when some inputs are held by ``set_case_analysis``. They were read from OpenSTA on this machine with

::

   python3 -m kisetta when-groups \
       --liberty tests/cases/when/sdfxtp_1_when_ascending.lib \
       --liberty tests/cases/when/sdfxtp_1_when_descending.lib \
       --liberty tests/cases/when/sdfxtp_1_no_when_ascending.lib \
       --liberty tests/cases/when/sdfxtp_1_no_when_descending.lib

and tests/test_when.py asserts each of them.

Method
------

sta/when_groups.tcl instantiates the cell alone, with every input a top-level port, a 10 ns clock on CLK at 0.5 ns transition and the reported inputs at 1.5 ns transition and zero input delay. It holds the inputs of the case with ``set_case_analysis`` and prints ``report_checks`` for setup (max) and hold (min), rise and fall, at each reported pin. ``stacheck.when_groups`` parses the report, where ``No paths found.`` means that OpenSTA applied no group, and names the group whose table value matches the library setup or hold time within 1 fs. Any other line, a missing section or a figure that matches no group or more than one fails the run.

The test libraries are written by tests/cases/when/make_cases.py through the project's Liberty writer. Every setup and hold table holds one made-up constant, and the 16 constants differ by at least 1 ps (the tenths digit names the group pair, the hundredths the check, the thousandths the edge). The two SCE pairs swap their constants between the ascending and descending files, so a check that takes the first, the last or the larger group tells them apart. The two files without ``when`` are the control.

Results
-------

Setup rise is shown in ns. Setup fall and both hold edges behaved the same way in every case, and the ascending and descending files gave the same groups on D and SCD.

.. list-table::
   :header-rows: 1

   * - Library
     - Held
     - D
     - SCD
     - SCE
   * - with when
     - SCE 1
     - none
     - 0.211 (SCD, when holds)
     - held
   * - with when
     - SCE 0
     - 0.111 (D, when holds)
     - none
     - held
   * - with when, ascending
     - nothing
     - 0.111
     - 0.211
     - 0.411, second group, the larger
   * - with when, descending
     - nothing
     - 0.111
     - 0.211
     - 0.411, first group, the larger
   * - with when, ascending
     - D 1, SCD 0
     - held
     - held
     - 0.311, ``D&!SCD`` group
   * - with when, ascending
     - D 0, SCD 1
     - held
     - held
     - 0.411, ``!D&SCD`` group
   * - without when
     - SCE 1 or SCE 0
     - 0.111
     - 0.211
     - held
   * - without when, ascending
     - nothing, or D and SCD either way
     - 0.111
     - 0.211
     - 0.311, first group, the smaller
   * - without when, descending
     - nothing, or D and SCD either way
     - 0.111
     - 0.211
     - 0.411, first group, the larger

OpenSTA 3.1.0 evaluates ``when`` against the constants of the case analysis. A check whose only group has a false ``when`` is dropped, so with SCE held at 1 there is no setup or hold check on D at all (``No paths found.``), and with SCE held at 0 none on SCD. Where the held inputs make exactly one group's ``when`` true, that group is used. Where the case leaves ``when`` undecided, every group applies and the report shows the larger value, in either order of the groups.

Without ``when``, the case analysis removes nothing: D and SCD keep their checks with SCE held either way. Of two groups of the same kind on one pin, only the first in the file is used, whatever its value and whatever the held inputs, and OpenSTA prints no warning. A cell written without ``when`` therefore loses its second SCE pair silently.

The timed path into SCD (``kisetta path --path scan``) relies on the first of these results. With SCE held at 1 the path from ff1 ends at the setup check of ff2/SCD, and with SCE held at 0 OpenSTA finds no timed path to ff2/SCD at all, which the path check counts as a failure (tests/test_path.py, on the test libraries merged with a made-up dfxtp_1).

The written library behaves the same way. ``kisetta when-groups`` was run on the merge of the committed dfxtp_1, dfrtp_4 and sdfxtp_1 libraries of commit 664abdd, at CLK 0.5 ns and data 1.5 ns:

.. list-table::
   :header-rows: 1

   * - Held
     - D setup rise (ns)
     - SCD setup rise (ns)
     - SCE setup rise (ns)
   * - SCE 1
     - none
     - 1.038531 (``when "SCE"``)
     - held
   * - SCE 0
     - 0.995735 (``when "!SCE"``)
     - none
     - held
   * - nothing
     - 0.995735
     - 1.038531
     - 0.999160 (``when "!D&SCD"``)
   * - D 1, SCD 0
     - held
     - held
     - none
   * - D 0, SCD 1
     - held
     - held
     - 0.999160 (``when "!D&SCD"``)

That library leaves out the SCE pair with ``when "D&!SCD"``, so with D held at 1 and SCD at 0 OpenSTA checks SCE against nothing, and with D and SCD free it applies the ``!D&SCD`` pair alone. The library of issue 22 writes that pair again; ``make report`` runs the same command on it and reports/sdfxtp_1_tt.md gives the groups applied in each case. Only OpenSTA 3.1.0 was run.
