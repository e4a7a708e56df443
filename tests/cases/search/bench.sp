* kisetta bisection bench on a fixed threshold, no device models
v1 q 0 1
r1 q 0 1k

.control
set noaskquit
set num_threads=1
* probe points are printed to 16 digits, the deck's own figures are echoed to 6
set numdgt=15
%{declarations}
%{searches}
echo "kisetta_done"
.endc
.end
