* settle probe case: the clock sources alone
VK2 k2 0 pwl(0 0 2e-08 0 2.01e-08 1 3.85e-08 1 3.86e-08 0)
VKN1E kn1e 0 pwl(0 0 2e-08 0 2.01e-08 1 3.8e-08 1 3.81e-08 0)
.end
