<!-- ============================================================================== -->
<!-- model-response.md : model's single output pole slow -->
<!-- ============================================================================== -->

# Model's single output pole slow against the transistors

**Failure.** The model's output pole, TAU_NS = Rf·Cf + 1/(2π·f1), put its -3 dB frequency at 1.79, 1.55 and 2.08 MHz against the transistors' 2.05, 1.66 and 2.78 MHz at typ, slow and fast, 7% to 25% slow. The transistors' response has more phase than one pole: -40° at 1 MHz at typ with 0.75 dB of loss.

**Cause.** The OTA loop, closed through Rf and Cf onto summing nodes of about 0.65 pF, is second order, and the core adds its own lag at the followers' source nodes. The sum of the feedback and OTA time constants fits neither. In trial fits on the closed-loop run, a single pole read 1.46 MHz at typ, and a second order fitted by least squares up to the -3 dB frequency read 11% low at fast. A run of the OTA alone with a current drive and the core's 0.28 pF a node read 2.21 MHz at typ, 8% fast, because it leaves out the core's lag.

**Fix.** model/loop.sp closes the OTA round the core itself, with the summing nodes' common mode held by the bench, and the model takes a second order with that run's -3 dB frequency and its phase there (FN_MHZ, ZETA). The model bench measures the model's -3 dB frequency in Icarus and the analog top's at AC, and the row model_bandwidth holds them within 10%. `signoff sim signoff/conquad.toml model` on commit ccfbfb4 gave 1.18%, 0.26% and 2.04% at typ, slow and fast.
