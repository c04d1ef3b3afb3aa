* Level-1 devices of known square law for the device fit tests.
* TNOM is 27 C, the temperature the tests run at, so KP and VTO apply unchanged.
.lib square
.model nsquare nmos level=1 kp=200u vto=0.5 lambda=0.05 tnom=27
.model psquare pmos level=1 kp=80u vto=-0.6 lambda=0.08 tnom=27
.endl square
