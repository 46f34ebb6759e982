* ngspice start-up for the development benches

* Read nf and W the way the sky130 models expect
set ngbehavior=hsa

* Skip the model parameter checks to load faster
set ng_nomodcheck
