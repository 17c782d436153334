load-tank f0 method on a known answer: a parallel RLC driven by a 1 A AC current
* R 600 ohm, L 3.5 nH, C 1.2 pF in parallel: |Z| peaks at 1/(2 pi sqrt(LC)) = 2.45611 GHz. The .control block
* writes the files that benches/core_f0.spice writes (the op file with a live current), on the same sweep;
* tests/run.tcl reads them with benches/lib/core_f0.tcl.
iprobe 0 OUT dc 0 ac 1
rp OUT 0 600
lp OUT 0 3.5n
cp OUT 0 1.2p
.control
set wr_singlescale
set wr_vecnames
echo "icore 1.68e-4" > core_f0_op.txt
ac lin 1401 1.8e9 3.2e9
wrdata core_f0_ac.txt v(out)
.endc
.end
