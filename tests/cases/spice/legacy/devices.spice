.model tn_legacy nmos level=1 vto=0.60 kp=200u
