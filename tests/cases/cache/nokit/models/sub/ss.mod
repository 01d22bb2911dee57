* slow-corner model of the test kit
.model dleaf d is=5e-15 n=1.05
