.subckt refdrv VREFP VREFN VSS IN OUT
xn OUT IN VREFN VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35e-12 ad=2.9e-12 ps=1.174e-05 pd=1.16e-06 ; 35.8 ohm at ss_cold with 30 uA, 18u gave 41.8
xp OUT IN VREFP VREFP sg13_lv_pmos w=72u l=0.13u ng=18 as=1.16e-11 ad=1.044e-11 ps=1.38e-05 pd=5.22e-06 ; 34.8 ohm at ss_cold with 30 uA, cgg 42 fF
.ends refdrv
