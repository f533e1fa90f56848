* level-1 PMOS for the cache test
.model pmini pmos level=1 vto=-0.5 kp=40u lambda=0.05
