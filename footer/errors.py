class FooterError(Exception):
    pass
