.control
set num_threads=1
* noise1 holds the spectral densities, noise2 the integrated noise
setplot noise1
let nf = 10 * log10(inoise_spectrum^2 / (4 * boltz * 290 * 50))
let point = 0
while point < length(frequency)
  let nf_db = nf[point]
  print nf_db
  let point = point + 1
end
.endc
