* bridge model

* bridge of four 5 kOhm arms from its own excitation; each bench adds the imbalance sources vimb_p, vimb_n
rarm1 vexc bridge_p 5k
rarm2 bridge_p 0 5k
rarm3 vexc bridge_n 5k
rarm4 bridge_n 0 5k

