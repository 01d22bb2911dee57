* innermost model of the test kit
.model dleaf d is=1e-14 n=1.0
