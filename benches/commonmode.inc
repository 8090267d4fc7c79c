* ==============================================================================
* commonmode.inc : x and y input common modes
* ==============================================================================

.param xcm=0.85 ycm=0.68
