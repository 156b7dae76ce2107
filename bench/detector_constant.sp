* written by scripts/calibrate_detector.py from the detector bench at tt (make calibrate)
* gain 25.5676 dB, readings 4.8725 mV apart
.param det_k=0.47506
