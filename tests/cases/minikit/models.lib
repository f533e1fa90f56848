* two-model kit for the cache test
.lib tt
.include nmos.mod
.include pmos.mod
.endl tt
