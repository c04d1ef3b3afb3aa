.model nokit_inner nmos level=1
