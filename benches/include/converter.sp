* Hescap whole-circuit bench circuit

.include ../../spice/hescap.sp
.include bench_common.sp

* converter
xdut avdd dvdd 0 vref exc vg clk rst_n start coarse2 coarse1 coarse0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 done hescap

* output pin loads
cload_c2 coarse2 0 50f
cload_c1 coarse1 0 50f
cload_c0 coarse0 0 50f
cload_f6 fine6 0 50f
cload_f5 fine5 0 50f
cload_f4 fine4 0 50f
cload_f3 fine3 0 50f
cload_f2 fine2 0 50f
cload_f1 fine1 0 50f
cload_f0 fine0 0 50f
cload_done done 0 50f
