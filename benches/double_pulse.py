from pipdir import double_pulse, post

post.main(double_pulse.figures)
