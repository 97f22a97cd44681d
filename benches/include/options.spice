* halsh simulator options
.option reltol=1e-4 method=gear
