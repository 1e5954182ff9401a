.subckt input_esd pd vcc vss
* The kit's diodevdd_2kv and diodevss_2kv cards at their area, without series and breakdown terms.
.model desd_up d is=1.72e-17 n=1.04 cjo=30.5f m=0.33 vj=0.66
.model desd_down d is=3.16e-17 n=1.03 cjo=33.0f m=0.30 vj=0.67
dup pd vcc desd_up
ddown vss pd desd_down
.ends input_esd
