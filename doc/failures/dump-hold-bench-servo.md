# DC servo of the dump hold loop bench into VCM1

The dump_hold_loop bench first took its integrator servos from ota1_loop, where each servo is a
voltage-controlled source whose output sits between the choke and VCM1. In the pulse state the
62.5 uA of the DAC flowed through the choke and the source into the VCM1 tap of the bias string,
and the operating point put SUM 2.2 V away from VCM1. The servo copies are now referred to ground,
and the bench returns the DAC current in the pulse state with its own current source, so the servo
carries under 1 uA in both states.
