* Andolin model card for the trim search tests, the model's defaults
.model andolin_typical andolin
+ c_r=1.47256e-12 c_th=2.07928e-12
+ c_u=6.32e-15 c_eff=2.042e-12
+ w0=1 w1=2 w2=4 w3=8
+ w4=16 w5=32 w6=64
+ r=9965.46 tc1=-0.0001096
+ tc2=5.76e-07 r_vdd=0
+ t_d=2.4167e-09 t_d_vdd=0
+ t_d_temp=2.6e-12 t_d_vdd2=0
+ t_d_temp2=0 t_d_vdd_temp=0
+ v_os=0 t_d_code=0
