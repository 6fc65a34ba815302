* ngspice start-up for benches run by hand from this folder, the same settings
* the sign-off tool writes for sky130 runs (SKY130's models need hsa)
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
