* moult macro

.subckt moult RFIN VOUT VBG
+ LIM1_CODE3 LIM1_CODE2 LIM1_CODE1 LIM1_CODE0 LIM2_CODE3 LIM2_CODE2 LIM2_CODE1 LIM2_CODE0
+ LIM3_CODE3 LIM3_CODE2 LIM3_CODE1 LIM3_CODE0 LIM4_CODE3 LIM4_CODE2 LIM4_CODE1 LIM4_CODE0
+ LIM5_CODE3 LIM5_CODE2 LIM5_CODE1 LIM5_CODE0
+ SLOPE_CODE4 SLOPE_CODE3 SLOPE_CODE2 SLOPE_CODE1 SLOPE_CODE0 VDD VSS

xcore RFIN sumin spare t1 t2 t3 t4 t5 vb vf nb nc sb sc VDD VSS core

* stage tails
xdac1 t1 LIM1_CODE3 LIM1_CODE2 LIM1_CODE1 LIM1_CODE0 nb nc VDD VSS tail_dac
xdac2 t2 LIM2_CODE3 LIM2_CODE2 LIM2_CODE1 LIM2_CODE0 nb nc VDD VSS tail_dac
xdac3 t3 LIM3_CODE3 LIM3_CODE2 LIM3_CODE1 LIM3_CODE0 nb nc VDD VSS tail_dac
xdac4 t4 LIM4_CODE3 LIM4_CODE2 LIM4_CODE1 LIM4_CODE0 nb nc VDD VSS tail_dac
xdac5 t5 LIM5_CODE3 LIM5_CODE2 LIM5_CODE1 LIM5_CODE0 nb nc VDD VSS tail_dac

* bias
xptat nb nc vb vf sum VDD VSS ptat
xztat VBG vz vz zb zc nb nc VDD VSS ztat
xslope zb zc SLOPE_CODE4 SLOPE_CODE3 SLOPE_CODE2 SLOPE_CODE1 SLOPE_CODE0 sb sc VDD VSS slope_dac

* idle replica, inputs at the follower level with no signal
xrep vf vf repin spare sb sc VDD VSS rectifier

* sum, filter and follower
xsum sumin spare repin sum nb nc VDD VSS summer
xfilt sum fin VOUT VSS filter
xfol fin VOUT VOUT nb nc VDD VSS follower

* wire loads outside the drawn core, from the pad and the bias and output blocks to its edge
xwrf RFIN VSS cparasitic C=20f
xwsumin sumin VSS cparasitic C=20f
xwspare spare VSS cparasitic C=20f
xwnb nb VSS cparasitic C=20f
xwnc nc VSS cparasitic C=20f
xwsb sb VSS cparasitic C=20f
xwsc sc VSS cparasitic C=20f
xwvb vb VSS cparasitic C=20f
xwsum sum VSS cparasitic C=20f
xwvf vf VSS cparasitic C=30f
xwvz vz VSS cparasitic C=10f
xwout VOUT VSS cparasitic C=30f

* output section wiring, the summer to the filter and the follower to the pin
xwfilter sum VSS cparasitic C=20f
xwfollower VOUT VSS cparasitic C=20f
.ends moult
