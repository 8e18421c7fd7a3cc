* CODE
* The deck sets the code. Each bit is a logic level through 100 ohm.
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}
Vc0 c0_s 0 {b0*vdd18}
Vc1 c1_s 0 {b1*vdd18}
Vc2 c2_s 0 {b2*vdd18}
Vc3 c3_s 0 {b3*vdd18}
Vc4 c4_s 0 {b4*vdd18}
Rc0 c0_s c0 100
Rc1 c1_s c1 100
Rc2 c2_s c2 100
Rc3 c3_s c3 100
Rc4 c4_s c4 100
