* fingers.spice: three fingers of one transistor, one of them drawn with
* drain and source swapped, a lone transistor and a resistor, as Magic
* writes an extracted cell, for tests/test_merge_fingers.py.
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 A VSS VSS rppd l=14.3u w=1u b=0
Cw0 A B 1.5e-15
.ends cell
