The four sdfxtp_1 libraries and report_sce_1.txt are written by make_cases.py. The libraries are made up: every setup and hold table holds one constant of its own, the SCE pairs swap constants between the ascending and descending files, and the two no_when files carry the same groups without `when` or `sdf_cond`. report_sce_1.txt is the output of sta/when_groups.tcl from OpenSTA 3.1.0 on the ascending library with SCE held at 1. doc/when_groups.rst gives what OpenSTA did with them.
