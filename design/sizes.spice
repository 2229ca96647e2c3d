* LNA sizes, written by python -m iroprim.studies.sizing (make sizes); do not edit
.param mn_w=5 mn_l=0.15 mn_nf=50
.param mp_w=4.5 mp_l=0.18 mp_nf=80
.param diode_w=4.5 diode_l=0.18 diode_nf=2
.param sink_w=5 sink_l=0.5 sink_nf=2
.param vpw=0.4 vnp=0.8
.param rf_width=2.85 rf_length=2.67 rf_units=4
.param rb_width=0.69 rb_length=1.54 rb_units=2
.param cin_w=30 cin_l=30 cin_columns=5 cin_rows=3
.param ccp_w=30 ccp_l=27.5 ccp_columns=3 ccp_rows=2
