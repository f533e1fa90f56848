* level-1 NMOS for the cache test
.model nmini nmos level=1 vto=0.5 kp=100u lambda=0.05
