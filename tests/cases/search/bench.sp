* kisetta bisection bench on a fixed threshold, no device models
v1 a 0 1
r1 a 0 1k

.control
set noaskquit
set num_threads=1
%{declarations}
%{searches}
echo "kisetta_done"
.endc
.end
