from pipdir import persist, post

post.main(persist.figures)
