* cmp_loads: the two comparators (loop and overload) as what their inputs and bias pins present
* to the integrator and the bias cell, for the benches whose phases are PWL sources and read no
* comparator output (ratio, dynamic). As cells their latches cost those benches their runs: in
* the ratio bench they sent 7 of 90 mismatch samples' operating points to the transient fallback
* (design notes, "The ratio bench's start"); in the dynamic bench the loop comparator's trip as
* VINT crossed VTH stopped the run at ss_cold ("Timestep too small", trouble at ibias, 19.52 us;
* sign-off run of 718017b).
.subckt cmp_loads VINT VTH VOVR IB_CMP IB_OVR VSSA
* the input pairs' gates (4 um x 1 um each): two on VINT, one on each threshold
ccmpin VINT VSSA 20f
cvthin VTH VSSA 10f
covrin VOVR VSSA 10f
* each comparator's bias diode (MB, 2 um x 2 um), the load of its bias line
xmbc IB_CMP IB_CMP VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 m=1
xmbo IB_OVR IB_OVR VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends cmp_loads
