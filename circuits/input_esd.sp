.subckt input_esd pd vcc vss
xup vcc pd vss diodevdd_2kv  $ pad to vcc
xdown vcc pd vss diodevss_2kv  $ vss to pad
.ends input_esd
