DAMFI motion
.end
