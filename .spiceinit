* Kit settings for ngspice runs started in this folder (the block
* testbenches). Sign-off runs bring their own. hsa makes the model bins
* follow the width of one finger, as the kit's models expect.
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
