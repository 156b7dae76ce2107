* written by scripts/calibrate_detector.py from the detector bench at tt (make calibrate)
* gain 26.8851 dB, readings 7.1380 mV apart
.param det_k=0.513841
