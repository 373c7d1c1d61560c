from .plan import CharacteriseError
