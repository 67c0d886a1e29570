stdcell::tap p 0.24 0.33 1.13 2
stdcell::tap n 0.24 2.20 3.00 2
