* the kit start-up lines of sky130A/libs.tech/ngspice/spinit, and one thread a run
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
