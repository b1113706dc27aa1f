DAMFI model sweep
.end
