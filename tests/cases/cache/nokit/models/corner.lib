* corner library of the test kit
.LIB tt ; typical corner
.PARAM corner_shift = 0
.INCLUDE sub/mid.lib
.ENDL tt

.LIB ss $ slow corner
.PARAM corner_shift = 0.1
* .INCLUDE sub/absent.mod
.INCLUDE "sub/ss.mod"
.ENDL ss
