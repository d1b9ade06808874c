* filter cell
xfilter 0 vcp vctrl loop_filter
