* demo at slow
.end
