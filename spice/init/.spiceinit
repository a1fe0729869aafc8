* ngspice start-up file for every design-time run of the project (block
* benches, make line, make lock): the same lines signoff writes for its own
* runs, so that design-time and sign-off figures are figures of one design.
* ngbehavior=hsa and ng_nomodcheck are the kit's compatibility mode (a
* multi-finger device takes the model bin of its finger width, not its total).
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
