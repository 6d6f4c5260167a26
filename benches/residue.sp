Core residue
.include residue_body.sp
.end
