* wrdata_rc_ac.sp    RC low-pass written by wrdata, corner at 1 MHz
V1 in  0   dc 0 ac 1
R1 in  out 1k
C1 out 0   159.15494p

.control
set num_threads=1
ac dec 2 1e4 1e8
wrdata wrdata_rc_ac.txt vdb(out) vp(out)
.endc

.end
