* ngspice start-up settings for runs outside signoff, the same as those that signoff gives its runs,
* so that a bench behaves alike in both: HSPICE-compatible parsing for the kit's models, one thread
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
