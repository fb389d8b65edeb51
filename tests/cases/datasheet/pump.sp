* Datasheet test deck holding the detector
.include top.sp
.end
