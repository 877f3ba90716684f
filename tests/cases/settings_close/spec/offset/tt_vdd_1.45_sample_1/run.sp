* run at tt
.end
