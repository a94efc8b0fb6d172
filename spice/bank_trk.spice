* Tracking bank: 64 thermometer-coded PMOS varactor units and the dithered unit td

.subckt bank_trk_unit tank_p tank_n code vdd
* same connection as the acquisition unit
* 0.18 um by 0.24 um gives about 60 kHz a unit at mid code
XMp code tank_p code vdd sg13_lv_pmos w=0.18u l=0.24u ng=1 ad=0.0612p as=0.0612p pd=1.04u ps=1.04u
XMn code tank_n code vdd sg13_lv_pmos w=0.18u l=0.24u ng=1 ad=0.0612p as=0.0612p pd=1.04u ps=1.04u
.ends bank_trk_unit

.subckt bank_trk vdd vss tank_p tank_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61
+ t62 t63 td
Xt0 tank_p tank_n t0 vdd bank_trk_unit
Xt1 tank_p tank_n t1 vdd bank_trk_unit
Xt2 tank_p tank_n t2 vdd bank_trk_unit
Xt3 tank_p tank_n t3 vdd bank_trk_unit
Xt4 tank_p tank_n t4 vdd bank_trk_unit
Xt5 tank_p tank_n t5 vdd bank_trk_unit
Xt6 tank_p tank_n t6 vdd bank_trk_unit
Xt7 tank_p tank_n t7 vdd bank_trk_unit
Xt8 tank_p tank_n t8 vdd bank_trk_unit
Xt9 tank_p tank_n t9 vdd bank_trk_unit
Xt10 tank_p tank_n t10 vdd bank_trk_unit
Xt11 tank_p tank_n t11 vdd bank_trk_unit
Xt12 tank_p tank_n t12 vdd bank_trk_unit
Xt13 tank_p tank_n t13 vdd bank_trk_unit
Xt14 tank_p tank_n t14 vdd bank_trk_unit
Xt15 tank_p tank_n t15 vdd bank_trk_unit
Xt16 tank_p tank_n t16 vdd bank_trk_unit
Xt17 tank_p tank_n t17 vdd bank_trk_unit
Xt18 tank_p tank_n t18 vdd bank_trk_unit
Xt19 tank_p tank_n t19 vdd bank_trk_unit
Xt20 tank_p tank_n t20 vdd bank_trk_unit
Xt21 tank_p tank_n t21 vdd bank_trk_unit
Xt22 tank_p tank_n t22 vdd bank_trk_unit
Xt23 tank_p tank_n t23 vdd bank_trk_unit
Xt24 tank_p tank_n t24 vdd bank_trk_unit
Xt25 tank_p tank_n t25 vdd bank_trk_unit
Xt26 tank_p tank_n t26 vdd bank_trk_unit
Xt27 tank_p tank_n t27 vdd bank_trk_unit
Xt28 tank_p tank_n t28 vdd bank_trk_unit
Xt29 tank_p tank_n t29 vdd bank_trk_unit
Xt30 tank_p tank_n t30 vdd bank_trk_unit
Xt31 tank_p tank_n t31 vdd bank_trk_unit
Xt32 tank_p tank_n t32 vdd bank_trk_unit
Xt33 tank_p tank_n t33 vdd bank_trk_unit
Xt34 tank_p tank_n t34 vdd bank_trk_unit
Xt35 tank_p tank_n t35 vdd bank_trk_unit
Xt36 tank_p tank_n t36 vdd bank_trk_unit
Xt37 tank_p tank_n t37 vdd bank_trk_unit
Xt38 tank_p tank_n t38 vdd bank_trk_unit
Xt39 tank_p tank_n t39 vdd bank_trk_unit
Xt40 tank_p tank_n t40 vdd bank_trk_unit
Xt41 tank_p tank_n t41 vdd bank_trk_unit
Xt42 tank_p tank_n t42 vdd bank_trk_unit
Xt43 tank_p tank_n t43 vdd bank_trk_unit
Xt44 tank_p tank_n t44 vdd bank_trk_unit
Xt45 tank_p tank_n t45 vdd bank_trk_unit
Xt46 tank_p tank_n t46 vdd bank_trk_unit
Xt47 tank_p tank_n t47 vdd bank_trk_unit
Xt48 tank_p tank_n t48 vdd bank_trk_unit
Xt49 tank_p tank_n t49 vdd bank_trk_unit
Xt50 tank_p tank_n t50 vdd bank_trk_unit
Xt51 tank_p tank_n t51 vdd bank_trk_unit
Xt52 tank_p tank_n t52 vdd bank_trk_unit
Xt53 tank_p tank_n t53 vdd bank_trk_unit
Xt54 tank_p tank_n t54 vdd bank_trk_unit
Xt55 tank_p tank_n t55 vdd bank_trk_unit
Xt56 tank_p tank_n t56 vdd bank_trk_unit
Xt57 tank_p tank_n t57 vdd bank_trk_unit
Xt58 tank_p tank_n t58 vdd bank_trk_unit
Xt59 tank_p tank_n t59 vdd bank_trk_unit
Xt60 tank_p tank_n t60 vdd bank_trk_unit
Xt61 tank_p tank_n t61 vdd bank_trk_unit
Xt62 tank_p tank_n t62 vdd bank_trk_unit
Xt63 tank_p tank_n t63 vdd bank_trk_unit
Xtd tank_p tank_n td vdd bank_trk_unit
.ends bank_trk
