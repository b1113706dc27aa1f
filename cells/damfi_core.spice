.subckt damfi_core vh vtail vdd vss tm15 tm13 tm11 tm9 tm7 tm5 tm3 tm1 t1 t3 t5 t7 t9 t11 t13 t15
+ t17 t19 t21 t23 t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63
+ t65 t67 t69 t71 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15

* FOLDERS
xf0 vh n0 n8 vtail vdd vss tm15 tm7 t1 t9 t17 t25 t33 t41 t49 t57 t65 damfi_folder
xf1 vh n2 n10 vtail vdd vss tm13 tm5 t3 t11 t19 t27 t35 t43 t51 t59 t67 damfi_folder
xf2 vh n4 n12 vtail vdd vss tm11 tm3 t5 t13 t21 t29 t37 t45 t53 t61 t69 damfi_folder
xf3 vh n6 n14 vtail vdd vss tm9 tm1 t7 t15 t23 t31 t39 t47 t55 t63 t71 damfi_folder

* RING
xring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vss damfi_interp

.ends damfi_core
