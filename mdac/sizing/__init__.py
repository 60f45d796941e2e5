from .devices import *  # noqa: F401,F403
from .equations import *  # noqa: F401,F403
from .runs import *  # noqa: F401,F403
from .design import *  # noqa: F401,F403
from .note import *  # noqa: F401,F403
