.model tn nmos level=1 vto={vto_n} kp=200u
.model tp pmos level=1 vto=-0.45 kp=80u
.model tn_low nmos level=1 vto=0.30 kp=200u
