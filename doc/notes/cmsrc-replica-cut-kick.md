<!-- ============================================================================== -->
<!-- cmsrc-replica-cut-kick.md : replica cut kicked the source gate line -->
<!-- ============================================================================== -->

# Replica cut after PRECH kicked the source gate line

**Failure.** With the source-line replica cut at its drain by a PRECHB switch, wake-up grew from 1.78 us to 3.38 us at typ (wakeup bench), with the summing nodes dipping to 0.48 V after the release. Cut at both ends of XMR but with the follower XMLS still on VGP, wake-up was 4.23 us at fast, with the output 32% from final at READY.

**Cause.** Cut at its drain alone, XMR charged RF to VDD and went into triode, and its channel charge kicked VGP by 13 mV. With XMR's source also cut, RF still stepped by about 0.15 V, and XMLS, now fully on, coupled that step and the charge of its drain node LD into VGP. The degenerated summing-node loop recovers from such a kick in microseconds.

**Fix.** XMR is cut at both ends after PRECH (header XMRH and cut XMRC on PRECHB), and XMLC parts the follower from VGP, so that nothing that moves at the release touches VGP. Wake-up is 1.90, 2.03 and 2.16 us at typ, slow and fast, and 2.52 us at fast with 1.08 V (wakeup bench on the working tree).
