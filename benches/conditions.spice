* VCM source resistance of the corner runs; the crossing configuration sets its own
.param rvcm=50
